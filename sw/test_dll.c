/* Driver tests against a fake register file */

#include <stdio.h>
#include <string.h>

#include "dll.h"

#define MAX_WRITES 16

static uint32_t registers[8];
static uint32_t written_offsets[MAX_WRITES];
static uint32_t written_values[MAX_WRITES];
static unsigned writes;
static unsigned reads;
static unsigned status_reads;
static unsigned busy_reads;
static uint32_t final_status;
static int passed, failed;

/* fake bus: STATUS reads busy for busy_reads polls, then final_status */
static uint32_t fake_read32(uint32_t offset)
{
    reads++;
    if (offset == DLL_STATUS) {
        status_reads++;
        return status_reads <= busy_reads ? DLL_STATUS_CAL_BUSY : final_status;
    }
    return registers[(offset >> 2) & 7u];
}

static void fake_write32(uint32_t offset, uint32_t value)
{
    if (writes < MAX_WRITES) {
        written_offsets[writes] = offset;
        written_values[writes] = value;
    }
    writes++;
    registers[(offset >> 2) & 7u] = value;
}

static const struct dll_bus bus = { fake_read32, fake_write32 };

static void reset_fake(void)
{
    memset(registers, 0, sizeof registers);
    writes = 0;
    reads = 0;
    status_reads = 0;
    busy_reads = 0;
    final_status = 0;
}

static unsigned accesses(void)
{
    return writes + reads;
}

/* test name with the kind of broken bus */
static const char *name_of(const char *function, const char *bus_kind)
{
    static char name[96];

    snprintf(name, sizeof name, "%s refuses %s and makes no access", function, bus_kind);
    return name;
}

static void check(int condition, const char *name)
{
    printf("%s: %s\n", condition ? "pass" : "FAIL", name);
    if (condition)
        passed++;
    else
        failed++;
}

int main(void)
{
    struct dll_bus no_read = { 0, fake_write32 };
    struct dll_bus no_write = { fake_read32, 0 };
    struct dll_status status;
    unsigned reason = 99;
    int rc, b;

    /* phase codes */
    reset_fake();
    rc = dll_set_phase(&bus, 64);
    check(rc == DLL_ERR_ARG && writes == 0, "phase code 64 is refused and writes nothing");
    reset_fake();
    rc = dll_set_phase(&bus, 1000);
    check(rc == DLL_ERR_ARG && writes == 0, "phase code 1000 is refused and writes nothing");
    reset_fake();
    rc = dll_set_phase(&bus, 63);
    check(rc == DLL_OK && writes == 1 && written_offsets[0] == DLL_PHASE && written_values[0] == 63,
          "phase code 63 is written to PHASE");

    /* manual bands */
    reset_fake();
    rc = dll_set_manual_band(&bus, 8);
    check(rc == DLL_ERR_ARG && writes == 0, "band 8 is refused and writes nothing");
    reset_fake();
    registers[0] = DLL_CTRL_EN | DLL_CTRL_CAL_START;
    rc = dll_set_manual_band(&bus, 7);
    check(rc == DLL_OK && writes == 2 && written_offsets[0] == DLL_BAND && written_values[0] == 7 &&
          written_offsets[1] == DLL_CTRL &&
          written_values[1] == (DLL_CTRL_EN | DLL_CTRL_MANUAL_BAND),
          "band 7 is written, and a pending CAL_START is not written back");

    /* APB clock */
    reset_fake();
    rc = dll_enable(&bus, 0);
    check(rc == DLL_ERR_ARG && writes == 0, "APB clock of 0 Hz is refused and writes nothing");
    reset_fake();
    rc = dll_enable(&bus, 300000000u);
    check(rc == DLL_ERR_ARG && writes == 0, "APB clock of 300 MHz is refused and writes nothing");
    reset_fake();
    rc = dll_enable(&bus, 8000000u);
    check(rc == DLL_ERR_ARG && writes == 0, "APB clock of 8 MHz is refused and writes nothing");
    reset_fake();
    rc = dll_enable(&bus, DLL_PCLK_HZ_MIN - 1u);
    check(rc == DLL_ERR_ARG && writes == 0, "APB clock just under 12 MHz is refused and writes nothing");
    reset_fake();
    rc = dll_enable(&bus, DLL_PCLK_HZ_MIN);
    check(rc == DLL_OK && writes == 2 && written_values[0] == 192, "12 MHz APB clock writes 192");
    reset_fake();
    rc = dll_enable(&bus, DLL_PCLK_HZ_MAX);
    check(rc == DLL_OK && writes == 2 && written_values[0] == 1600, "100 MHz APB clock writes 1600");
    reset_fake();
    rc = dll_enable(&bus, DLL_PCLK_HZ_MAX + 1u);
    check(rc == DLL_ERR_ARG && writes == 0, "APB clock just over 100 MHz is refused and writes nothing");
    reset_fake();
    rc = dll_enable(&bus, 50000000u);
    check(rc == DLL_OK && writes == 2 && written_offsets[0] == DLL_PCLK_FREQ &&
          written_values[0] == 800 && written_offsets[1] == DLL_CTRL &&
          written_values[1] == DLL_CTRL_EN,
          "50 MHz APB clock writes PCLK_FREQ = 800, then EN");
    reset_fake();
    rc = dll_enable(&bus, 33333333u);
    check(rc == DLL_OK && written_values[0] == 533, "33.33 MHz APB clock rounds to 533");

    /* every function with no bus or a missing access function */
    for (b = 0; b < 3; b++) {
        const struct dll_bus *bad = b == 0 ? 0 : b == 1 ? &no_read : &no_write;
        const char *name = b == 0 ? "no bus" : b == 1 ? "no read32" : "no write32";
        int present = 7;

        reset_fake();
        check(dll_enable(bad, 50000000u) == DLL_ERR_ARG && accesses() == 0,
              name_of("dll_enable", name));
        check(dll_disable(bad) == DLL_ERR_ARG && accesses() == 0, name_of("dll_disable", name));
        check(dll_calibrate(bad, 10, &reason) == DLL_ERR_ARG && accesses() == 0,
              name_of("dll_calibrate", name));
        check(dll_set_phase(bad, 5) == DLL_ERR_ARG && accesses() == 0,
              name_of("dll_set_phase", name));
        check(dll_set_manual_band(bad, 2) == DLL_ERR_ARG && accesses() == 0,
              name_of("dll_set_manual_band", name));
        check(dll_clear_manual_band(bad) == DLL_ERR_ARG && accesses() == 0,
              name_of("dll_clear_manual_band", name));
        check(dll_read_status(bad, &status) == DLL_ERR_ARG && accesses() == 0,
              name_of("dll_read_status", name));
        check(dll_ref_present(bad, &present) == DLL_ERR_ARG && accesses() == 0 && present == 7,
              name_of("dll_ref_present", name));
    }

    /* calibration arguments */
    reset_fake();
    rc = dll_calibrate(&bus, 0, &reason);
    check(rc == DLL_ERR_ARG && writes == 0, "calibration with no polls is refused and writes nothing");
    reset_fake();
    rc = dll_calibrate(&bus, 10, 0);
    check(rc == DLL_ERR_ARG && writes == 0, "calibration with no reason pointer is refused");
    reset_fake();
    rc = dll_read_status(&bus, 0);
    check(rc == DLL_ERR_ARG && accesses() == 0, "status with no result pointer is refused");
    rc = dll_ref_present(&bus, 0);
    check(rc == DLL_ERR_ARG && accesses() == 0, "presence with no result pointer is refused");

    /* calibration results */
    reset_fake();
    busy_reads = 1000;
    rc = dll_calibrate(&bus, 25, &reason);
    check(rc == DLL_ERR_TIMEOUT && status_reads == 25, "a busy calibration stops after 25 polls");
    reset_fake();
    registers[0] = DLL_CTRL_EN;
    busy_reads = 3;
    final_status = DLL_STATUS_CAL_FAIL | (DLL_REASON_BELOW_RANGE << 5);
    rc = dll_calibrate(&bus, 25, &reason);
    check(rc == DLL_ERR_FAIL && reason == DLL_REASON_BELOW_RANGE && status_reads == 4 &&
          written_offsets[0] == DLL_CTRL &&
          written_values[0] == (DLL_CTRL_EN | DLL_CTRL_CAL_START),
          "a failed calibration returns its reason after 4 polls");
    reset_fake();
    busy_reads = 2;
    final_status = DLL_STATUS_CAL_DONE | DLL_STATUS_LOCKED;
    rc = dll_calibrate(&bus, 25, &reason);
    check(rc == DLL_OK && reason == DLL_REASON_NONE, "a calibration that ends locked returns OK");
    reset_fake();
    busy_reads = 2;
    final_status = DLL_STATUS_CAL_DONE;
    rc = dll_calibrate(&bus, 25, &reason);
    check(rc == DLL_ERR_FAIL && reason == DLL_REASON_NO_LOCK,
          "CAL_DONE without LOCKED fails with NO_LOCK");
    reset_fake();
    busy_reads = 2;
    final_status = DLL_STATUS_CAL_DONE | DLL_STATUS_FALSE_LOCK;
    rc = dll_calibrate(&bus, 25, &reason);
    check(rc == DLL_ERR_FAIL && reason == DLL_REASON_NO_LOCK,
          "CAL_DONE with FALSE_LOCK and LOCKED clear fails");
    reset_fake();
    busy_reads = 2;
    final_status = DLL_STATUS_CAL_FAIL | DLL_STATUS_FALSE_LOCK | (DLL_REASON_NO_LOCK << 5);
    rc = dll_calibrate(&bus, 25, &reason);
    check(rc == DLL_ERR_FAIL && reason == DLL_REASON_NO_LOCK,
          "a line lost before the range verdict fails with NO_LOCK");

    /* status fields */
    reset_fake();
    final_status = DLL_STATUS_LOCKED | DLL_STATUS_FALSE_LOCK | (5u << 5) | (6u << 8) |
                   DLL_STATUS_REF_PRESENT;
    rc = dll_read_status(&bus, &status);
    check(rc == DLL_OK && status.locked == 1 && status.cal_busy == 0 && status.false_lock == 1 &&
          status.reason == 5 && status.band == 6 && status.ref_present == 1,
          "status fields decode from their bits");

    /* reference presence */
    {
        int present = 7;

        reset_fake();
        final_status = DLL_STATUS_REF_PRESENT | DLL_STATUS_CAL_FAIL;
        rc = dll_ref_present(&bus, &present);
        check(rc == DLL_OK && present == 1 && status_reads == 1, "REF_PRESENT set reads as present");
        reset_fake();
        final_status = DLL_STATUS_CAL_FAIL | (DLL_REASON_NO_REF << 5);
        rc = dll_ref_present(&bus, &present);
        check(rc == DLL_OK && present == 0, "REF_PRESENT clear reads as missing");
    }

    printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 && passed > 0 ? 0 : 1;
}
