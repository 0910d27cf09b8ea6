"""Model bench cases: the sequencer on Icarus around a fitted parameter set"""

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles

from harness import (CAL_START, CTRL, EN, FALSE_LOCK, LOCKED, PCLK_FREQ, STATUS, Bench, Watch,
                     accepted_pclk_range, model_line, record)

PRESETS = 16
LOCK_LIMIT_US = 8.0
HOLD_US = 1.0
LOCK_WINDOW = 1 / 16
DRIFT_STEPS = 100
DRIFT_US = 10.0
SEED = 4040


async def start_calibration(bench):
    """Write PCLK_FREQ, then EN and CAL_START, once the register block has left reset."""
    await ClockCycles(bench.dut.pclk, 2)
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


async def loop_lock_ns(dut):
    """Time from the next release of ctl_reset to the lock detector's lock."""
    while int(dut.ctl_reset.value) == 1:
        await dut.ctl_reset.value_change
    release_ns = get_sim_time("ns")
    while int(dut.detector.locked.value) == 0:
        await dut.detector.locked.value_change
    return get_sim_time("ns") - release_ns


async def preset_runs(dut, fin_mhz, pclk_hz):
    fin_hz = fin_mhz * 1e6
    period_s = 1 / fin_hz
    line, params = model_line(fin_hz)
    presets_v = np.linspace(0.0, params["vdd_v"], PRESETS)
    bench = Bench(dut, pclk_hz=pclk_hz, seed=SEED + fin_mhz)
    await bench.start(line, fin_hz)
    lock_times_us = []
    loop_times_us = []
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
        loop_lock = cocotb.start_soon(loop_lock_ns(dut))
        await start_calibration(bench)
        lock_ns = await wait_for_lock(bench, watch, release_ns, LOCK_LIMIT_US)

        # hold, then judge where it ended
        await bench.wait_ns(HOLD_US * 1000)
        status = await bench.apb.read(STATUS)
        watch.stop()
        if loop_lock.done():
            loop_us = loop_lock.result() / 1000
        else:
            loop_us = LOCK_LIMIT_US
            loop_lock.cancel()
        at_half = abs(line.unfolded_error_s) < LOCK_WINDOW * period_s
        locked = bool(status & LOCKED)
        lock_us = LOCK_LIMIT_US if lock_ns is None else (lock_ns - release_ns) / 1000
        lock_times_us.append(lock_us)
        loop_times_us.append(loop_us)
        if locked and at_half:
            locks += 1
        if (locked and not at_half) or status & FALSE_LOCK:
            false_locks += 1
        dut._log.info("%d MHz, APB clock %.2f MHz, from %.3f V: lock after %.2f us (loop %.2f us), "
                      "status 0x%03x, error %.1f ps", fin_mhz, pclk_hz / 1e6, preset_v, lock_us,
                      loop_us, status, line.unfolded_error_s * 1e12)
    bench.stop()
    return {"lock_time_us": max(lock_times_us), "loop_lock_time_us": max(loop_times_us),
            "preset_locks": locks, "false_locks": false_locks}


async def preset_cases(dut, fin_mhz):
    """16 presets at the lowest and at the highest APB clock that the driver takes."""
    lowest_hz, highest_hz = accepted_pclk_range()
    lowest = await preset_runs(dut, fin_mhz, lowest_hz)
    highest = await preset_runs(dut, fin_mhz, highest_hz)
    record(f"presets_{fin_mhz}", lock_time_lowest_pclk_us=lowest["lock_time_us"],
           lock_time_highest_pclk_us=highest["lock_time_us"],
           loop_lock_time_us=max(lowest["loop_lock_time_us"], highest["loop_lock_time_us"]),
           preset_locks=min(lowest["preset_locks"], highest["preset_locks"]),
           false_locks=lowest["false_locks"] + highest["false_locks"],
           lowest_pclk_mhz=lowest_hz / 1e6, highest_pclk_mhz=highest_hz / 1e6)
    return lowest, highest


def assert_all_locked(lowest, highest):
    for runs in (lowest, highest):
        assert runs["preset_locks"] == PRESETS and runs["false_locks"] == 0, runs


@cocotb.test(timeout_time=800, timeout_unit="us")
async def presets_600(dut):
    assert_all_locked(*await preset_cases(dut, 600))


@cocotb.test(timeout_time=800, timeout_unit="us")
async def presets_700(dut):
    assert_all_locked(*await preset_cases(dut, 700))


@cocotb.test(timeout_time=800, timeout_unit="us")
async def presets_800(dut):
    assert_all_locked(*await preset_cases(dut, 800))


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
    record("drift", cases_held=held.count(True), cases=len(held), worst_error_ps=worst_ps)
    assert all(held), f"{held.count(False)} drift cases lost lock"
