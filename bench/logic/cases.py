"""Logic bench cases: the C driver through APB, with the model closing the loop"""

import random

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

from harness import (ABOVE_RANGE, BAND, BELOW_RANGE, CAL_BUSY, CAL_DONE, CAL_FAIL, CAL_START,
                     CTRL, DLL_ERR_ARG, DLL_ERR_FAIL, DLL_ERR_TIMEOUT, DLL_OK, EN, FALSE_LOCK, ID,
                     ID_VALUE, LOCK_CFG, LOCKED, NO_BAND, NO_LOCK, NO_REF, PCLK_FREQ, PHASE,
                     REF_PRESENT, STATUS, VHI_TIMEOUT, Bench, StaticLine, Watch,
                     accepted_pclk_range, band_of, bridge, model_line, reason_of, record)
from measure import decode_phase, toward

POLLS = 4000
SEED = 20260
LOCK_WINDOW = 1 / 16
WAIT = 5
LOSS_LEADS_NS = range(300, -1, -20)
PCLK_OFFSET = 0.01
RANGE_BUDGET_US = 40


async def bring_up(bench, polls=POLLS):
    """Enable and calibrate through the driver, as firmware does."""
    driver = bench.driver

    @bridge
    def run():
        enabled = driver.enable(bench.pclk_hz)
        code, reason = driver.calibrate(polls)
        return enabled, code, reason

    enabled, code, reason = await run()
    driver.check()
    assert enabled == DLL_OK, f"enable returned {enabled}"
    return code, reason


async def calibrate(bench, polls=POLLS):
    driver = bench.driver

    @bridge
    def run():
        return driver.calibrate(polls)

    code, reason = await run()
    driver.check()
    return code, reason


def assert_locked_at_half_period(line, fin_hz):
    period_s = 1 / fin_hz
    assert abs(line.error_s) < LOCK_WINDOW * period_s, \
        f"line error {line.error_s * 1e12:.1f} ps is not at half a period"


def assert_held(watch, since_ns):
    """Once LOCKED rises after since_ns, it must not fall again."""
    first = watch.first_lock_ns(since_ns)
    assert first is not None, "LOCKED never rose"
    for time, bits in watch.events:
        if time > first:
            assert bits[0] == 1, f"LOCKED fell at {time:.0f} ns"
            assert bits[1] == 0, f"FALSE_LOCK rose at {time:.0f} ns"


async def locked_bench(dut, fin_hz, pclk_hz=50e6, seed=SEED):
    """Bring the loop up at fin_hz and return the bench, line and watch."""
    line, _ = model_line(fin_hz)
    bench = Bench(dut, pclk_hz=pclk_hz, seed=seed)
    await bench.start(line, fin_hz)
    watch = Watch(dut)
    release_ns = bench.now_ns()
    code, reason = await bring_up(bench)
    assert code == DLL_OK, f"calibration returned {code}, reason {reason}"
    return bench, line, watch, release_ns


async def run_bringup(dut, fin_mhz):
    fin_hz = fin_mhz * 1e6
    bench, line, watch, release_ns = await locked_bench(dut, fin_hz)
    status = await bench.apb.read(STATUS)
    lock_ns = watch.first_lock_ns(release_ns)
    dut._log.info("bring-up at %d MHz: status 0x%03x, band %d, lock after %.0f ns", fin_mhz,
                  status, band_of(status), (lock_ns or 0) - release_ns)
    assert status & LOCKED and status & CAL_DONE and not status & CAL_FAIL, hex(status)

    # hold for a microsecond
    await bench.wait_ns(1000)
    assert_held(watch, release_ns)
    assert_locked_at_half_period(line, fin_hz)
    record(f"bringup_{fin_mhz}", lock_us=(lock_ns - release_ns) / 1000, band=band_of(status),
           error_ps=line.error_s * 1e12)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def bringup_600(dut):
    await run_bringup(dut, 600)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def bringup_700(dut):
    await run_bringup(dut, 700)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def bringup_800(dut):
    await run_bringup(dut, 800)


async def run_out_of_range(dut, fin_mhz, expected):
    fin_hz = fin_mhz * 1e6
    line, _ = model_line(fin_hz)
    bench = Bench(dut, seed=SEED + fin_mhz)
    await bench.start(line, fin_hz)
    watch = Watch(dut)
    code, reason = await bring_up(bench)
    status = await bench.apb.read(STATUS)
    dut._log.info("input at %d MHz: driver %d, reason %d, status 0x%03x", fin_mhz, code, reason,
                  status)

    # the line must stay parked after the failure
    await bench.wait_ns(1000)
    assert code == DLL_ERR_FAIL, f"driver returned {code}"
    assert reason == expected, f"reason {reason}, expected {expected}"
    assert status & CAL_FAIL and not status & LOCKED
    assert not watch.ever_locked(), "LOCKED rose"
    assert int(dut.ctl_reset.value) == 1, "line not parked after a range failure"
    return reason


@cocotb.test(timeout_time=40, timeout_unit="us")
async def below_range_550(dut):
    reason = await run_out_of_range(dut, 550, BELOW_RANGE)
    record("below_range_550", reason=reason, reported=1)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def above_range_850(dut):
    reason = await run_out_of_range(dut, 850, ABOVE_RANGE)
    record("above_range_850", reason=reason, reported=1)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def no_reference(dut):
    fin_hz = 700e6
    line, _ = model_line(fin_hz)
    bench = Bench(dut, seed=SEED + 1)
    await bench.start(line, fin_hz, reference_running=False)
    watch = Watch(dut)
    code, reason = await bring_up(bench, polls=300)

    @bridge
    def presence():
        return bench.driver.ref_present()

    presence_code, present = await presence()
    status = await bench.apb.read(STATUS)
    dut._log.info("no reference: driver %d, reason %d, status 0x%03x", code, reason, status)
    assert code == DLL_ERR_TIMEOUT, f"driver returned {code}"
    assert reason == NO_REF and reason_of(status) == NO_REF
    assert status & CAL_FAIL and status & CAL_BUSY and not status & LOCKED
    assert presence_code == DLL_OK and present == 0 and not status & REF_PRESENT
    assert not watch.ever_locked()
    record("no_reference", reason=reason)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def reference_lost(dut):
    fin_hz = 700e6
    bench, line, watch, release_ns = await locked_bench(dut, fin_hz, seed=SEED + 2)
    await bench.wait_ns(500)

    # stop the reference and give the monitor a microsecond
    stop_ns = bench.now_ns()
    bench.reference.stop()
    await bench.wait_ns(1000)
    status = await bench.apb.read(STATUS)
    cleared = [time for time, bits in watch.events if time > stop_ns and not bits[0]]
    dut._log.info("reference lost: status 0x%03x", status)
    assert cleared, "LOCKED did not clear"
    assert not status & (LOCKED | CAL_DONE) and status & CAL_FAIL and reason_of(status) == NO_REF
    assert not status & REF_PRESENT
    record("reference_lost", clear_ns=cleared[0] - stop_ns)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def reference_restored(dut):
    fin_hz = 700e6
    bench, line, watch, release_ns = await locked_bench(dut, fin_hz, seed=SEED + 18)
    await bench.wait_ns(500)

    # stop the reference for a microsecond and start it again
    bench.reference.stop()
    await bench.wait_ns(1000)
    bench.reference.start()
    restart_ns = bench.now_ns()
    status = await bench.apb.read(STATUS)
    while not status & REF_PRESENT and bench.now_ns() - restart_ns < 2000:
        status = await bench.apb.read(STATUS)
    await bench.wait_ns(500)
    status = await bench.apb.read(STATUS)
    dut._log.info("reference restored: status 0x%03x", status)
    assert status & REF_PRESENT, "the reference did not come back"
    assert status & CAL_FAIL and reason_of(status) == NO_REF, hex(status)
    assert not status & (CAL_DONE | LOCKED), hex(status)
    assert int(dut.ctl_reset.value) == 1, "line not parked after the lost reference"

    # a new calibration ends done and locked
    code, reason = await calibrate(bench)
    status = await bench.apb.read(STATUS)
    dut._log.info("recalibrated: driver %d, reason %d, status 0x%03x", code, reason, status)
    assert code == DLL_OK, (code, reason)
    assert status & CAL_DONE and status & LOCKED and not status & CAL_FAIL, hex(status)
    assert reason_of(status) == 0
    assert_locked_at_half_period(line, fin_hz)
    record("reference_restored", relock_us=(watch.first_lock_ns(restart_ns) - restart_ns) / 1000)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def late_reference(dut):
    fin_hz = 700e6
    line, _ = model_line(fin_hz)
    bench = Bench(dut, seed=SEED + 3)
    await bench.start(line, fin_hz, reference_running=False)
    watch = Watch(dut)

    # start the reference 5 us after the request is written
    started = {}

    async def start_later():
        await RisingEdge(dut.registers.cal_pending)
        await bench.wait_ns(5000)
        dut._log.info("reference starts")
        started["ns"] = bench.now_ns()
        bench.reference.start()

    cocotb.start_soon(start_later())
    code, reason = await bring_up(bench)
    status = await bench.apb.read(STATUS)
    dut._log.info("late reference: driver %d, reason %d, status 0x%03x", code, reason, status)
    assert code == DLL_OK, f"driver returned {code}, reason {reason}"
    assert status & LOCKED and status & CAL_DONE and not status & CAL_FAIL
    assert reason_of(status) == 0
    assert_locked_at_half_period(line, fin_hz)
    lock_ns = watch.first_lock_ns(started["ns"])
    record("late_reference", lock_after_start_us=(lock_ns - started["ns"]) / 1000)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def restart_locked(dut):
    fin_hz = 700e6
    bench, line, watch, release_ns = await locked_bench(dut, fin_hz, seed=SEED + 4)

    # the write clears the result at once
    control = await bench.apb.read(CTRL)
    restart_ns = bench.now_ns()
    await bench.apb.write(CTRL, (control & ~CAL_START) | CAL_START)
    status = await bench.apb.read(STATUS)
    dut._log.info("status right after the restart: 0x%03x", status)
    assert status & CAL_BUSY, "CAL_BUSY not set at once"
    assert not status & (CAL_DONE | CAL_FAIL | LOCKED), "result not cleared at once"

    # and the new calibration ends locked
    for _ in range(POLLS):
        status = await bench.apb.read(STATUS)
        if not status & CAL_BUSY:
            break
    assert status & LOCKED and status & CAL_DONE and not status & CAL_FAIL, hex(status)
    record("restart_locked", relock_us=(watch.first_lock_ns(restart_ns) - restart_ns) / 1000)


def rail_bands(params, line_factory):
    """A band that rails high at 600 MHz and one that rails low at 800 MHz, from the model."""
    skew_s = params["skew_s"]

    def delay(fin_hz, band, vctl_v):
        line, _ = line_factory(fin_hz, vctl_v)
        line.step(1, band)
        return line.delay_s

    high = [b for b in range(8) if delay(600e6, b, params["vhi_v"]) < 0.5 / 600e6 - skew_s - 20e-12]
    low = [b for b in range(8) if delay(800e6, b, params["vlo_v"]) > 0.5 / 800e6 + 20e-12]
    return (max(high) if high else None), (min(low) if low else None)


@cocotb.test(timeout_time=80, timeout_unit="us")
async def manual_band_rail(dut):
    _, params = model_line(700e6)
    high_band, low_band = rail_bands(params, lambda fin, v: model_line(fin, v))
    assert high_band is not None, "no band rails high at 600 MHz in this parameter set"
    assert low_band is not None, "no band rails low at 800 MHz in this parameter set"
    results = {}
    for name, fin_hz, band, expected in (("high", 600e6, high_band, (VHI_TIMEOUT,)),
                                         ("low", 800e6, low_band, (NO_LOCK,))):
        line, _ = model_line(fin_hz)
        bench = Bench(dut, seed=SEED + 5)
        await bench.start(line, fin_hz)
        watch = Watch(dut)

        @bridge
        def run():
            bench.driver.enable(bench.pclk_hz)
            manual = bench.driver.set_manual_band(band)
            return manual, bench.driver.calibrate(POLLS)

        manual, (code, reason) = await run()
        bench.driver.check()
        status = await bench.apb.read(STATUS)
        await bench.wait_ns(500)
        watch.stop()
        dut._log.info("band %d at %.0f MHz: driver %d, reason %d, status 0x%03x, vctl %.3f V",
                      band, fin_hz / 1e6, code, reason, status, line.vctl_v)
        assert manual == DLL_OK
        assert not watch.ever_locked(), f"LOCKED rose with band {band} railed {name}"
        assert code == DLL_ERR_FAIL or status & FALSE_LOCK, "no failure reported"
        assert reason in expected, f"reason {reason}"
        results[name] = reason
        bench.stop()
    record("manual_band_rail", high_band=high_band, high_reason=results["high"],
           low_band=low_band, low_reason=results["low"])


@cocotb.test(timeout_time=60, timeout_unit="us")
async def reset_mid_search(dut):
    fin_hz = 700e6
    line, _ = model_line(fin_hz)
    bench = Bench(dut, seed=SEED + 6)
    await bench.start(line, fin_hz)
    await bench.apb.write(PCLK_FREQ, round(bench.pclk_hz * 16 / 1e6))
    await bench.apb.write(CTRL, EN | CAL_START)

    # wait for the second probe, then reset
    probes = 0
    while probes < 2:
        await dut.start_up.state.value_change
        if int(dut.start_up.state.value) == 3:
            probes += 1
    dut.presetn.value = 0
    await ClockCycles(dut.pclk, 2)
    outputs = {name: int(getattr(dut, name).value) for name in
               ("en", "div_rst_n", "ctl_reset", "band", "sel_even", "sel_odd", "weight",
                "prdata", "pslverr")}
    await ClockCycles(dut.pclk, 6)
    dut.presetn.value = 1
    await ClockCycles(dut.pclk, 4)
    expected = {"en": 0, "div_rst_n": 0, "ctl_reset": 1, "band": 0, "sel_even": 0,
                "sel_odd": 0, "weight": 0, "prdata": 0, "pslverr": 0}
    assert outputs == expected, f"outputs in reset: {outputs}"
    status = await bench.apb.read(STATUS)
    assert status & (LOCKED | CAL_BUSY | CAL_DONE | CAL_FAIL) == 0, hex(status)

    # a new bring-up must still lock
    watch = Watch(dut)
    code, reason = await bring_up(bench)
    assert code == DLL_OK, f"driver returned {code}, reason {reason}"
    assert_locked_at_half_period(line, fin_hz)
    record("reset_mid_search", relocked=1)


@cocotb.test(timeout_time=120, timeout_unit="us")
async def phase_sweep(dut):
    fin_hz = 700e6
    bench, line, watch, release_ns = await locked_bench(dut, fin_hz, seed=SEED + 7)
    rng = random.Random(SEED)
    targets = [0]
    faults = []
    samples = {"cycles": 0, "steps": 0}

    # check every logic cycle for a torn code, a large step or a select moved under current
    async def monitor():
        previous = None
        previous_target = 0
        while True:
            await FallingEdge(dut.clk_logic)
            now = (int(dut.sel_even.value), int(dut.sel_odd.value), int(dut.weight.value))
            target = int(dut.stepper.target.value)
            code = decode_phase(*now)
            samples["cycles"] += 1
            if target not in targets:
                faults.append(f"target {target} was never written")
            if code is None:
                faults.append(f"torn setting {now}")
            elif previous is not None:
                old_code = decode_phase(*previous)
                step = (code - old_code) % 64
                if step not in (0, 1, 63):
                    faults.append(f"step {old_code} to {code}")
                elif step:
                    samples["steps"] += 1
                    direction = 1 if step == 1 else -1
                    if direction != toward(old_code, previous_target):
                        faults.append(f"step {old_code} to {code} away from {previous_target}")
                if now[0] != previous[0] and not (now[2] == 0xFF and previous[2] == 0xFF):
                    faults.append(f"even select moved under current {previous} to {now}")
                if now[1] != previous[1] and not (now[2] == 0 and previous[2] == 0):
                    faults.append(f"odd select moved under current {previous} to {now}")
            previous = now
            previous_target = target

    cocotb.start_soon(monitor())

    # write codes at random APB cycles, including the 31 to 32 and 63 to 0 crossings
    sequence = [31, 32, 31, 63, 0, 63] + [rng.randrange(64) for _ in range(34)]
    for target in sequence:
        await ClockCycles(dut.pclk, rng.randrange(1, 120))

        @bridge
        def write():
            return bench.driver.set_phase(target)

        targets.append(target)
        assert await write() == DLL_OK
        bench.driver.check()

    # let the last code settle
    await bench.wait_ns(1500)
    final = decode_phase(int(dut.sel_even.value), int(dut.sel_odd.value), int(dut.weight.value))
    assert not faults, faults[:5]
    assert final == targets[-1], f"code {final}, target {targets[-1]}"
    assert_held(watch, release_ns)
    record("phase_sweep", writes=len(sequence), steps=samples["steps"],
           cycles=samples["cycles"])


@cocotb.test(timeout_time=80, timeout_unit="us")
async def search_outcomes(dut):
    fin_hz = 700e6
    probes_seen = []
    for short_band in range(-1, 8):
        bench = Bench(dut, seed=SEED + 9)
        await bench.start(StaticLine(short_band, fin_hz), fin_hz)
        probes = {"count": 0}

        async def count_probes():
            while True:
                await dut.start_up.state.value_change
                if int(dut.start_up.state.value) == 3:
                    probes["count"] += 1

        counter = cocotb.start_soon(count_probes())
        code, reason = await bring_up(bench)
        status = await bench.apb.read(STATUS)
        counter.cancel()
        dut._log.info("short up to band %d: driver %d, reason %d, band %d, %d probes",
                      short_band, code, reason, band_of(status), probes["count"])
        if short_band < 0:
            assert code == DLL_ERR_FAIL and reason == NO_BAND, (code, reason)
        else:
            assert code == DLL_OK, (code, reason)
            assert band_of(status) == short_band, f"band {band_of(status)}"
        assert 3 <= probes["count"] <= 4, f"{probes['count']} probes"
        probes_seen.append(probes["count"])
        bench.stop()
    record("search_outcomes", outcomes=9, most_probes=max(probes_seen))


@cocotb.test(timeout_time=80, timeout_unit="us")
async def range_edges(dut):
    verdicts = []
    for pclk_hz in (50e6, 100e6 / 3):
        for fin_mhz, in_range in ((565, False), (595, True), (810, True), (845, False)):
            fin_hz = fin_mhz * 1e6
            bench = Bench(dut, pclk_hz=pclk_hz, seed=SEED + 10)
            await bench.start(StaticLine(4, fin_hz), fin_hz)
            code, reason = await bring_up(bench)
            count = (await bench.apb.read(PCLK_FREQ) >> 16) & 0xFFF
            dut._log.info("%.2f MHz APB, %d MHz input: driver %d, reason %d, count %d",
                          pclk_hz / 1e6, fin_mhz, code, reason, count)
            if in_range:
                assert code == DLL_OK, (fin_mhz, code, reason)
            else:
                expected = BELOW_RANGE if fin_mhz < 700 else ABOVE_RANGE
                assert code == DLL_ERR_FAIL and reason == expected, (fin_mhz, code, reason)
            verdicts.append(code)
            bench.stop()
    record("range_edges", runs=len(verdicts))


def polls_for(bench, time_us):
    """Driver polls that take at least time_us, at two APB cycles or more a poll."""
    return max(20, round(time_us * 1e-6 * bench.pclk_hz / 2))


async def range_run(dut, fin_mhz, pclk_hz, pclk_offset, seed):
    """Bring up at fin_mhz with the driver told pclk_hz and the APB clock pclk_offset off."""
    fin_hz = fin_mhz * 1e6
    line, _ = model_line(fin_hz)
    bench = Bench(dut, pclk_hz=pclk_hz, seed=seed, pclk_offset=pclk_offset)
    await bench.start(line, fin_hz)
    code, reason = await bring_up(bench, polls=polls_for(bench, RANGE_BUDGET_US))
    status = await bench.apb.read(STATUS)
    count = (await bench.apb.read(PCLK_FREQ) >> 16) & 0xFFF
    dut._log.info("%d MHz input, APB clock %.4f MHz told %.4f MHz: driver %d, reason %d, "
                  "status 0x%03x, count %d", fin_mhz, pclk_hz * (1 + pclk_offset) / 1e6,
                  pclk_hz / 1e6, code, reason, status, count)
    bench.stop()
    return code, reason, status, count, line


async def in_range_runs(dut, pclk_hz, seed):
    """600 and 800 MHz with the APB clock 1% fast and 1% slow must both end locked."""
    counts = {}
    for fin_mhz in (600, 800):
        for offset in (PCLK_OFFSET, -PCLK_OFFSET):
            code, reason, status, count, line = await range_run(dut, fin_mhz, pclk_hz, offset,
                                                                seed)
            assert code == DLL_OK, (fin_mhz, offset, code, reason)
            assert status & LOCKED and status & CAL_DONE and not status & CAL_FAIL, hex(status)
            assert_locked_at_half_period(line, fin_mhz * 1e6)
            counts[(fin_mhz, offset)] = count
    return counts


@cocotb.test(timeout_time=80, timeout_unit="us")
async def pclk_tolerance(dut):
    counts = await in_range_runs(dut, 50e6, SEED + 13)
    record("pclk_tolerance", count_600_fast=counts[(600, PCLK_OFFSET)],
           count_600_slow=counts[(600, -PCLK_OFFSET)], count_800_fast=counts[(800, PCLK_OFFSET)],
           count_800_slow=counts[(800, -PCLK_OFFSET)])


async def pclk_end_runs(dut, pclk_hz, seed):
    """In range with the clock 1% off, and a verdict on each side of the range."""
    counts = await in_range_runs(dut, pclk_hz, seed)
    for fin_mhz, expected in ((550, BELOW_RANGE), (850, ABOVE_RANGE)):
        code, reason, status, count, _ = await range_run(dut, fin_mhz, pclk_hz, 0.0, seed)
        assert code == DLL_ERR_FAIL and reason == expected, (fin_mhz, code, reason)
        assert not status & LOCKED, hex(status)
    return counts


@cocotb.test(timeout_time=500, timeout_unit="us")
async def lowest_pclk(dut):
    lowest_hz, _ = accepted_pclk_range()
    dut._log.info("lowest APB clock that the driver takes: %d Hz", lowest_hz)
    counts = await pclk_end_runs(dut, lowest_hz, SEED + 14)
    record("lowest_pclk", lowest_mhz=lowest_hz / 1e6, count_600_fast=counts[(600, PCLK_OFFSET)],
           count_800_slow=counts[(800, -PCLK_OFFSET)])


@cocotb.test(timeout_time=200, timeout_unit="us")
async def highest_pclk(dut):
    _, highest_hz = accepted_pclk_range()
    dut._log.info("highest APB clock that the driver takes: %d Hz", highest_hz)
    counts = await pclk_end_runs(dut, highest_hz, SEED + 8)
    record("highest_pclk", highest_mhz=highest_hz / 1e6,
           count_600_fast=counts[(600, PCLK_OFFSET)], count_800_slow=counts[(800, -PCLK_OFFSET)])


@cocotb.test(timeout_time=120, timeout_unit="us")
async def short_window(dut):
    # a 1 MHz APB clock written straight to PCLK_FREQ makes a window of 2 APB cycles
    fin_hz = 700e6
    bench = Bench(dut, pclk_hz=1e6, seed=SEED + 15)
    await bench.start(StaticLine(4, fin_hz), fin_hz)
    await bench.apb.write(PCLK_FREQ, 16)
    await bench.apb.write(CTRL, EN | CAL_START)
    start_ns = bench.now_ns()
    status = CAL_BUSY
    while status & CAL_BUSY and bench.now_ns() - start_ns < 60_000:
        status = await bench.apb.read(STATUS)
    count = (await bench.apb.read(PCLK_FREQ) >> 16) & 0xFFF
    dut._log.info("1 MHz APB clock: status 0x%03x after %.1f us, count %d", status,
                  (bench.now_ns() - start_ns) / 1000, count)
    assert not status & CAL_BUSY, "no verdict within 60 us"
    assert status & CAL_DONE and status & LOCKED, hex(status)
    assert abs(count - 175) <= 2, f"window count {count}, expected 175"
    record("short_window", verdict_us=(bench.now_ns() - start_ns) / 1000, window_count=count)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def lock_lost_before_verdict(dut):
    fin_hz = 700e6
    line, _ = model_line(fin_hz)
    bench = Bench(dut, seed=SEED + 16)
    await bench.start(line, fin_hz)
    watch = Watch(dut)
    times = {}

    # force the taps to a harmonic reading once the sequencer holds lock
    async def force_at_lock():
        while int(dut.start_up.state.value) != WAIT:
            await dut.start_up.state.value_change
        times["forced"] = bench.now_ns()
        times["verdict_before"] = int(dut.monitor.verdict_valid.value)
        bench.reference.forced["harm"] = (0, 1, 0)
        await RisingEdge(dut.monitor.verdict_valid)
        times["verdict"] = bench.now_ns()

    cocotb.start_soon(force_at_lock())
    code, reason = await bring_up(bench)
    status = await bench.apb.read(STATUS)
    dut._log.info("taps forced to 010 in lock: driver %d, reason %d, status 0x%03x", code,
                  reason, status)
    assert "verdict" in times and times["verdict_before"] == 0, "the verdict came first"
    assert code == DLL_ERR_FAIL and reason == NO_LOCK, (code, reason)
    assert status & CAL_FAIL and status & FALSE_LOCK, hex(status)
    assert not status & (CAL_DONE | LOCKED), hex(status)
    assert not watch.ever_locked(), "LOCKED rose"
    await ClockCycles(dut.pclk, 20)
    assert int(dut.ctl_reset.value) == 1, "line not parked after the failure"

    # a clean line calibrates again
    del bench.reference.forced["harm"]
    code, reason = await calibrate(bench)
    assert code == DLL_OK, (code, reason)
    record("lock_lost_before_verdict", reason=reason_of(status),
           lead_ns=times["verdict"] - times["forced"])


async def verdict_run(dut, lead_ns, verdict_after_ns=None):
    """Bring up at 700 MHz and force the taps to 010 lead_ns before the range verdict.

    The verdict comes a fixed number of APB cycles after the reference appears, so the force is
    timed from that edge by verdict_after_ns, which a run without a force (lead_ns None) gives.
    """
    fin_hz = 700e6
    line, _ = model_line(fin_hz)
    bench = Bench(dut, seed=SEED + 19)
    await bench.start(line, fin_hz)
    watch = Watch(dut)
    times = {}

    async def force_before_verdict():
        await RisingEdge(dut.monitor.present)
        times["present"] = bench.now_ns()
        if lead_ns is not None:
            await bench.wait_ns(verdict_after_ns - lead_ns)
            times["forced"] = bench.now_ns()
            times["state"] = int(dut.start_up.state.value)
            bench.reference.forced["harm"] = (0, 1, 0)

    async def note_verdict():
        await RisingEdge(dut.monitor.verdict_valid)
        times["verdict"] = bench.now_ns()

    cocotb.start_soon(force_before_verdict())
    cocotb.start_soon(note_verdict())
    code, reason = await bring_up(bench)
    status = await bench.apb.read(STATUS)

    # give a false lock a microsecond to show
    await bench.wait_ns(1000)
    later = await bench.apb.read(STATUS)
    parked = int(dut.ctl_reset.value)
    watch.stop()
    bench.stop()
    return code, reason, status, later, parked, watch, times


@cocotb.test(timeout_time=120, timeout_unit="us")
async def lock_lost_sweep(dut):
    # time the verdict from the reference's appearance in a clean run
    code, reason, status, later, parked, watch, times = await verdict_run(dut, None)
    assert code == DLL_OK and later & LOCKED and not later & FALSE_LOCK, (code, hex(later))
    verdict_after_ns = times["verdict"] - times["present"]

    # lose lock at each step before the verdict
    outcomes = {"parked": 0, "held": 0}
    for lead_ns in LOSS_LEADS_NS:
        code, reason, status, later, parked, watch, times = await verdict_run(
            dut, lead_ns, verdict_after_ns)
        lead = times["verdict"] - times["forced"]
        dut._log.info("taps forced %.0f ns before the verdict: driver %d, reason %d, status "
                      "0x%03x, 1 us later 0x%03x, ctl_reset %d", lead, code, reason, status, later,
                      parked)
        assert abs(lead - lead_ns) < 1, f"forced {lead:.1f} ns before the verdict, not {lead_ns}"
        assert times["state"] == WAIT, f"sequencer in state {times['state']} at the loss"
        done_held = (code == DLL_OK and status & CAL_DONE and later & LOCKED
                     and not later & (FALSE_LOCK | CAL_FAIL))
        failed_parked = (code == DLL_ERR_FAIL and reason == NO_LOCK and status & CAL_FAIL
                         and not later & (CAL_DONE | LOCKED) and not watch.ever_locked()
                         and parked == 1)
        assert done_held or failed_parked, f"{lead_ns} ns: neither done and held nor parked"
        outcomes["held" if done_held else "parked"] += 1
    record("lock_lost_sweep", steps=len(LOSS_LEADS_NS), parked=outcomes["parked"],
           held=outcomes["held"], verdict_after_present_ns=verdict_after_ns)


@cocotb.test(timeout_time=20, timeout_unit="us")
async def unaligned_write(dut):
    fin_hz = 700e6
    bench = Bench(dut, seed=SEED + 17)
    await bench.start(StaticLine(4, fin_hz), fin_hz)
    offsets = (CTRL, STATUS, BAND, PHASE, LOCK_CFG, PCLK_FREQ)
    before = [await bench.apb.read(offset) for offset in offsets]

    # write each register's unaligned offsets and an unmapped word
    writes = [(CTRL + 2, 0x3), (CTRL + 1, 0xF), (CTRL + 3, 0x3), (BAND + 1, 0x7),
              (PHASE + 2, 0x3F), (LOCK_CFG + 1, 0x0FFFFFFF), (PCLK_FREQ + 3, 0x10), (0x40, 0x3)]
    for offset, value in writes:
        await bench.apb.master.write(offset, value, error_expected=True)
    await ClockCycles(dut.pclk, 40)
    after = [await bench.apb.read(offset) for offset in offsets]
    dut._log.info("registers before %s, after %s", [hex(v) for v in before],
                  [hex(v) for v in after])
    assert after == before, f"{[hex(v) for v in after]} after writes in error"
    assert int(dut.en.value) == 0 and int(dut.registers.cal_pending.value) == 0

    # an unaligned read answers an error and zero, and an aligned write still lands
    assert await bench.apb.master.read(CTRL + 2, error_expected=True) == 0
    await bench.apb.write(PHASE, 5)
    assert await bench.apb.read(PHASE) == 5
    record("unaligned_write", writes=len(writes))


@cocotb.test(timeout_time=60, timeout_unit="us")
async def false_lock_flags(dut):
    fin_hz = 700e6
    bench, line, watch, release_ns = await locked_bench(dut, fin_hz, seed=SEED + 11)
    caught = {}
    unlocked = {}
    for name, value in (("harm", (0, 1, 0)), ("short", 1), ("window", (0, 1))):
        start_ns = bench.now_ns()
        bench.reference.forced[name] = value
        await bench.wait_ns(300)
        status = await bench.apb.read(STATUS)
        del bench.reference.forced[name]
        dut._log.info("forced %s: status 0x%03x", name, status)
        assert status & FALSE_LOCK and not status & LOCKED, (name, hex(status))
        caught[name] = [t for t, bits in watch.events if t > start_ns and bits[1]][0] - start_ns
        unlocked[name] = [t for t, bits in watch.events
                          if t > start_ns and not bits[0]][0] - start_ns

        # recalibrate before the next flag
        code, reason = await calibrate(bench)
        assert code == DLL_OK, (name, code, reason)
        status = await bench.apb.read(STATUS)
        assert not status & FALSE_LOCK, "FALSE_LOCK survived a new calibration"
    record("false_lock_flags", harm_ns=caught["harm"], short_ns=caught["short"],
           window_ns=caught["window"], harm_unlocked_ns=unlocked["harm"],
           short_unlocked_ns=unlocked["short"], window_unlocked_ns=unlocked["window"])


@cocotb.test(timeout_time=20, timeout_unit="us")
async def register_access(dut):
    fin_hz = 700e6
    bench = Bench(dut, seed=SEED + 12)
    await bench.start(StaticLine(4, fin_hz), fin_hz)
    assert await bench.apb.read(ID) == ID_VALUE

    # bad driver arguments write nothing
    @bridge
    def bad_calls():
        before = bench.driver.accesses
        codes = (bench.driver.set_phase(64), bench.driver.set_manual_band(8),
                 bench.driver.enable(0))
        return codes, bench.driver.accesses - before

    codes, accesses = await bad_calls()
    assert codes == (DLL_ERR_ARG, DLL_ERR_ARG, DLL_ERR_ARG), codes
    assert accesses == 0, f"{accesses} register accesses on bad input"

    # an unmapped offset answers with an error
    await bench.apb.master.read(0x40, error_expected=True)
    record("register_access", id=ID_VALUE)
