/* DLL driver */

#include "dll.h"

static int bus_ok(const struct dll_bus *bus)
{
    return bus != 0 && bus->read32 != 0 && bus->write32 != 0;
}

/* read CTRL without the request bit, which reads back while pending */
static uint32_t ctrl_settings(const struct dll_bus *bus)
{
    return bus->read32(DLL_CTRL) & ~DLL_CTRL_CAL_START;
}

int dll_enable(const struct dll_bus *bus, uint32_t pclk_hz)
{
    uint32_t freq;

    if (!bus_ok(bus))
        return DLL_ERR_ARG;

    if (pclk_hz < DLL_PCLK_HZ_MIN || pclk_hz > DLL_PCLK_HZ_MAX)
        return DLL_ERR_ARG;

    /* round the APB clock to sixteenths of a MHz */
    freq = (uint32_t)(((uint64_t)pclk_hz * 16u + 500000u) / 1000000u);

    bus->write32(DLL_PCLK_FREQ, freq);
    bus->write32(DLL_CTRL, ctrl_settings(bus) | DLL_CTRL_EN);
    return DLL_OK;
}

int dll_disable(const struct dll_bus *bus)
{
    if (!bus_ok(bus))
        return DLL_ERR_ARG;
    bus->write32(DLL_CTRL, ctrl_settings(bus) & ~DLL_CTRL_EN);
    return DLL_OK;
}

int dll_calibrate(const struct dll_bus *bus, unsigned max_polls, unsigned *reason)
{
    uint32_t status = 0;
    unsigned poll;

    if (!bus_ok(bus) || max_polls == 0 || reason == 0)
        return DLL_ERR_ARG;

    bus->write32(DLL_CTRL, ctrl_settings(bus) | DLL_CTRL_CAL_START);

    /* wait for the request to be taken and finished */
    for (poll = 0; poll < max_polls; poll++) {
        status = bus->read32(DLL_STATUS);
        if (!(status & DLL_STATUS_CAL_BUSY))
            break;
    }
    *reason = DLL_STATUS_REASON(status);

    if (status & DLL_STATUS_CAL_BUSY)
        return DLL_ERR_TIMEOUT;
    if ((status & DLL_STATUS_CAL_FAIL) || !(status & DLL_STATUS_CAL_DONE))
        return DLL_ERR_FAIL;

    /* a line that left lock after CAL_DONE carries no reason of its own */
    if (!(status & DLL_STATUS_LOCKED)) {
        if (*reason == DLL_REASON_NONE)
            *reason = DLL_REASON_NO_LOCK;
        return DLL_ERR_FAIL;
    }
    return DLL_OK;
}

int dll_set_phase(const struct dll_bus *bus, unsigned code)
{
    if (!bus_ok(bus) || code >= DLL_PHASE_CODES)
        return DLL_ERR_ARG;
    bus->write32(DLL_PHASE, code);
    return DLL_OK;
}

int dll_set_manual_band(const struct dll_bus *bus, unsigned band)
{
    if (!bus_ok(bus) || band >= DLL_BANDS)
        return DLL_ERR_ARG;
    bus->write32(DLL_BAND, band);
    bus->write32(DLL_CTRL, ctrl_settings(bus) | DLL_CTRL_MANUAL_BAND);
    return DLL_OK;
}

int dll_clear_manual_band(const struct dll_bus *bus)
{
    if (!bus_ok(bus))
        return DLL_ERR_ARG;
    bus->write32(DLL_CTRL, ctrl_settings(bus) & ~DLL_CTRL_MANUAL_BAND);
    return DLL_OK;
}

int dll_read_status(const struct dll_bus *bus, struct dll_status *status)
{
    uint32_t word;

    if (!bus_ok(bus) || status == 0)
        return DLL_ERR_ARG;

    word = bus->read32(DLL_STATUS);
    status->locked = (word & DLL_STATUS_LOCKED) != 0;
    status->cal_busy = (word & DLL_STATUS_CAL_BUSY) != 0;
    status->cal_done = (word & DLL_STATUS_CAL_DONE) != 0;
    status->cal_fail = (word & DLL_STATUS_CAL_FAIL) != 0;
    status->false_lock = (word & DLL_STATUS_FALSE_LOCK) != 0;
    status->ref_present = (word & DLL_STATUS_REF_PRESENT) != 0;
    status->reason = DLL_STATUS_REASON(word);
    status->band = DLL_STATUS_BAND(word);
    return DLL_OK;
}

int dll_ref_present(const struct dll_bus *bus, int *present)
{
    if (!bus_ok(bus) || present == 0)
        return DLL_ERR_ARG;
    *present = (bus->read32(DLL_STATUS) & DLL_STATUS_REF_PRESENT) != 0;
    return DLL_OK;
}
