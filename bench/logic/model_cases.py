"""Model bench cases: the sequencer on Icarus around a fitted parameter set"""

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles

from harness import (CAL_START, CTRL, EN, FALSE_LOCK, LOCKED, PCLK_FREQ, STATUS, Bench, Watch,
                     model_line, record)

PRESETS = 16
LOCK_LIMIT_US = 8.0
HOLD_US = 1.0
LOCK_WINDOW = 1 / 16
DRIFT_STEPS = 100
DRIFT_US = 10.0
SEED = 4040


async def start_calibration(bench):
    await bench.apb.write(PCLK_FREQ, round(bench.pclk_hz * 16 / 1e6))
    await bench.apb.write(CTRL, EN | CAL_START)


async def wait_for_lock(bench, watch, since_ns, limit_us):
    """Poll the lock flag every APB clock until it rises or the limit passes."""
    deadline_ns = since_ns + limit_us * 1000
    while bench.now_ns() < deadline_ns:
        await ClockCycles(bench.dut.pclk, 4)
        lock_ns = watch.first_lock_ns(since_ns)
        if lock_ns is not None:
            return lock_ns
    return None


async def preset_runs(dut, fin_mhz):
    fin_hz = fin_mhz * 1e6
    period_s = 1 / fin_hz
    line, params = model_line(fin_hz)
    presets_v = np.linspace(0.0, params["vdd_v"], PRESETS)
    bench = Bench(dut, seed=SEED + fin_mhz)
    await bench.start(line, fin_hz)
    lock_times_us = []
    locks = 0
    false_locks = 0

    for preset_v in presets_v:
        # release reset from this preset and calibrate
        dut.presetn.value = 0
        await ClockCycles(dut.pclk, 8)
        watch = Watch(dut)
        line, _ = model_line(fin_hz, float(preset_v))
        bench.reference.replace_line(line)
        dut.presetn.value = 1
        release_ns = bench.now_ns()
        await start_calibration(bench)
        lock_ns = await wait_for_lock(bench, watch, release_ns, LOCK_LIMIT_US)

        # hold, then judge where it ended
        await bench.wait_ns(HOLD_US * 1000)
        status = await bench.apb.read(STATUS)
        watch.stop()
        at_half = abs(line.unfolded_error_s) < LOCK_WINDOW * period_s
        locked = bool(status & LOCKED)
        lock_us = LOCK_LIMIT_US if lock_ns is None else (lock_ns - release_ns) / 1000
        lock_times_us.append(lock_us)
        if locked and at_half:
            locks += 1
        if (locked and not at_half) or status & FALSE_LOCK:
            false_locks += 1
        dut._log.info("%d MHz from %.3f V: lock after %.2f us, status 0x%03x, error %.1f ps",
                      fin_mhz, preset_v, lock_us, status, line.unfolded_error_s * 1e12)

    record(f"presets_{fin_mhz}", lock_time_us=max(lock_times_us), preset_locks=locks,
           false_locks=false_locks)
    return locks, false_locks


@cocotb.test(timeout_time=400, timeout_unit="us")
async def presets_600(dut):
    locks, false_locks = await preset_runs(dut, 600)
    assert locks == PRESETS and false_locks == 0


@cocotb.test(timeout_time=400, timeout_unit="us")
async def presets_700(dut):
    locks, false_locks = await preset_runs(dut, 700)
    assert locks == PRESETS and false_locks == 0


@cocotb.test(timeout_time=400, timeout_unit="us")
async def presets_800(dut):
    locks, false_locks = await preset_runs(dut, 800)
    assert locks == PRESETS and false_locks == 0


async def drift_run(dut, fin_mhz, start_c, end_c):
    fin_hz = fin_mhz * 1e6
    line, params = model_line(fin_hz, temp_c=start_c)
    bench = Bench(dut, seed=SEED + fin_mhz + 1)
    await bench.start(line, fin_hz)
    watch = Watch(dut)
    release_ns = bench.now_ns()
    await start_calibration(bench)
    lock_ns = await wait_for_lock(bench, watch, release_ns, LOCK_LIMIT_US)
    assert lock_ns is not None, f"no lock at {start_c} C"

    # drift to the other extreme and back
    ramp = list(np.linspace(start_c, end_c, DRIFT_STEPS)) + list(np.linspace(end_c, start_c,
                                                                             DRIFT_STEPS))
    worst_error_s = 0.0
    for temp_c in ramp:
        line.set_temperature(float(temp_c))
        await bench.wait_ns(DRIFT_US * 1000 / DRIFT_STEPS)
        worst_error_s = max(worst_error_s, abs(line.unfolded_error_s))
    status = await bench.apb.read(STATUS)
    lost = [time for time, bits in watch.events if time > lock_ns and (not bits[0] or bits[1])]
    holds = not lost and status & LOCKED and worst_error_s < LOCK_WINDOW / fin_hz
    dut._log.info("%d MHz, %g C to %g C and back: status 0x%03x, worst error %.1f ps, %s",
                  fin_mhz, start_c, end_c, status, worst_error_s * 1e12,
                  "held" if holds else "lost")
    bench.stop()
    return bool(holds), worst_error_s


@cocotb.test(timeout_time=800, timeout_unit="us")
async def drift(dut):
    held = []
    worst_ps = 0.0
    for fin_mhz in (600, 700, 800):
        for start_c, end_c in ((-40.0, 125.0), (125.0, -40.0)):
            holds, error_s = await drift_run(dut, fin_mhz, start_c, end_c)
            held.append(holds)
            worst_ps = max(worst_ps, error_s * 1e12)
    record("drift", drift_holds=int(all(held)), cases=len(held), worst_error_ps=worst_ps)
    assert all(held), f"{held.count(False)} drift cases lost lock"
