/* DLL driver */

#ifndef DLL_H
#define DLL_H

#include <stdint.h>

/* register offsets */
#define DLL_CTRL      0x00u
#define DLL_STATUS    0x04u
#define DLL_BAND      0x08u
#define DLL_PHASE     0x0Cu
#define DLL_LOCK_CFG  0x10u
#define DLL_ID        0x14u
#define DLL_PCLK_FREQ 0x18u

/* CTRL fields */
#define DLL_CTRL_EN          (1u << 0)
#define DLL_CTRL_CAL_START   (1u << 1)
#define DLL_CTRL_MANUAL_BAND (1u << 2)
#define DLL_CTRL_HOLD        (1u << 3)

/* STATUS fields */
#define DLL_STATUS_LOCKED      (1u << 0)
#define DLL_STATUS_CAL_BUSY    (1u << 1)
#define DLL_STATUS_CAL_DONE    (1u << 2)
#define DLL_STATUS_CAL_FAIL    (1u << 3)
#define DLL_STATUS_FALSE_LOCK  (1u << 4)
#define DLL_STATUS_REASON(s)   (((s) >> 5) & 0x7u)
#define DLL_STATUS_BAND(s)     (((s) >> 8) & 0x7u)
#define DLL_STATUS_REF_PRESENT (1u << 11)

/* calibration failure reasons */
enum dll_reason {
    DLL_REASON_NONE = 0,
    DLL_REASON_NO_REF = 1,
    DLL_REASON_BELOW_RANGE = 2,
    DLL_REASON_ABOVE_RANGE = 3,
    DLL_REASON_NO_BAND = 4,
    DLL_REASON_VHI_TIMEOUT = 5,
    DLL_REASON_NO_LOCK = 6
};

/* return codes */
enum dll_error {
    DLL_OK = 0,
    DLL_ERR_ARG = -1,
    DLL_ERR_TIMEOUT = -2,
    DLL_ERR_FAIL = -3
};

/* APB clock range of dll_enable
 * The lock time from reset release counts APB cycles in the accesses, the
 * crossings and the presence check around the 2 us frequency window, and it
 * stays within 4 us from 12 MHz up. The logic's timing is closed at 100 MHz. */
#define DLL_PCLK_HZ_MIN  12000000u
#define DLL_PCLK_HZ_MAX  100000000u

#define DLL_ID_VALUE     0x444C4C01u
#define DLL_PHASE_CODES  64u
#define DLL_BANDS        8u

/* register access supplied by the platform */
struct dll_bus {
    uint32_t (*read32)(uint32_t offset);
    void (*write32)(uint32_t offset, uint32_t value);
};

struct dll_status {
    int locked;
    int cal_busy;
    int cal_done;
    int cal_fail;
    int false_lock;
    int ref_present;
    unsigned reason;
    unsigned band;
};

int dll_enable(const struct dll_bus *bus, uint32_t pclk_hz);
int dll_disable(const struct dll_bus *bus);
int dll_calibrate(const struct dll_bus *bus, unsigned max_polls, unsigned *reason);
int dll_set_phase(const struct dll_bus *bus, unsigned code);
int dll_set_manual_band(const struct dll_bus *bus, unsigned band);
int dll_clear_manual_band(const struct dll_bus *bus);
int dll_read_status(const struct dll_bus *bus, struct dll_status *status);
int dll_ref_present(const struct dll_bus *bus, int *present);

#endif
