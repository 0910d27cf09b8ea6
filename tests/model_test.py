"""Phase-domain model tests"""

import copy
import json
import math
import os
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

from dll import Dll, ParameterError, correction_bandwidth_hz, load_params, tap_flags  # noqa: E402
from fit import (FitError, band_slopes, clamp_table, crossings, settled_levels, monitor_thresholds,  # noqa: E402
                 drawn_digest, netlist_digest, pump_charges, pump_row, read_band_table, read_table, settled_charge,
                 staircase_delays)
from loop import (correction, lock_vctl, operating_points, search_band, settling_time_s,  # noqa: E402
                  worst_bandwidth)
import sampled  # noqa: E402

CASES = os.path.join(HERE, "cases")
sys.path.insert(0, CASES)
import loop_cases  # noqa: E402

PERIOD_S = 1.25e-9
FIN_HZ = 800e6
results = {"passed": 0, "failed": 0}


def check(name, condition, detail=""):
    """Record one result and report it as it runs."""
    if condition:
        results["passed"] += 1
        print(f"model_test: {name}: ok")
    else:
        results["failed"] += 1
        print(f"model_test: {name}: FAILED {detail}")


def fails(call, kind):
    try:
        call()
    except kind:
        return True
    return False


def linear_params(delay_at_vlo_s=500e-12, gain_s_per_v=400e-12, saturation_s=0.2e-9, bands=1, correction=0.25,
                  shares=(1.0,)):
    """A line that is linear in vctl, and a pump that is linear in error to half its saturation and flat past it.

    The pump's gain corrects a quarter of the error each cycle, all of it before the next sample."""
    vctl = [0.4, 0.6, 0.8, 1.0]
    line = []
    for band in range(bands):
        for fin_hz in (600e6, 800e6):
            delays = [delay_at_vlo_s * 1.2 ** band + gain_s_per_v * (v - 0.4) for v in vctl]
            line.append({"band": band, "temp_c": 27.0, "fin_hz": fin_hz, "vctl_v": vctl, "delay_s": delays})
    gain_c_per_s = correction * 3e-12 / gain_s_per_v
    errors = [-0.6e-9, -2 * saturation_s, -saturation_s, -saturation_s / 2, 0.0,
              saturation_s / 2, saturation_s, 2 * saturation_s, 0.6e-9]
    charges = [-gain_c_per_s * max(-saturation_s, min(saturation_s, error)) for error in errors]
    pump = []
    for fin_hz in (600e6, 800e6):
        for vctl_v in (0.5, 0.9):
            pump.append({"fin_hz": fin_hz, "temp_c": 27.0, "vctl_v": vctl_v, "error_s": errors, "charge_c": charges,
                         "shares": list(shares)})
    return {"corner": "test", "vdd_v": 1.8, "temp_c": 27.0, "vlo_v": 0.4, "vhi_v": 1.0, "vprobe_v": None,
            "skew_s": 60e-12, "clamp_slew_v_per_s": 10e6, "loop_cap_f": 3e-12,
            "loop_cap": [{"temp_c": 27.0, "vctl_v": 0.7, "cap_f": 3e-12}], "line": line, "pump": pump}


def test_geometric_settling():
    # A linear pump corrects a = K g / C of the error each cycle, so the error falls as (1 - a)^n.
    params = linear_params()
    start_v = 0.4 + (0.9 * PERIOD_S / 2 - 500e-12) / 400e-12
    dll = Dll(params, FIN_HZ, start_v)
    errors = [dll.error_s]
    for _ in range(60):
        errors.append(dll.step(0, 0))
    expected = [errors[0] * 0.75 ** n for n in range(61)]
    worst = max(abs(a - b) for a, b in zip(errors, expected))
    check("geometric settling follows (1 - a)^n", worst < 1e-17, f"worst {worst:.3g} s")
    check("the start is 10% of a period short", abs(errors[0] + 0.05 * PERIOD_S) < 1e-16, f"{errors[0]:.4g}")
    times = PERIOD_S * np.arange(len(errors))
    settling = settling_time_s(times, errors) / PERIOD_S
    entry = 8 + (0.75 ** 8 - 0.1) / (0.75 ** 8 - 0.75 ** 9)
    check("settling of a = 0.25 takes 8.004 cycles", abs(settling - entry) < 1e-3, f"{settling:.4f} cycles")
    a = correction(params, 0, FIN_HZ, 27.0, lock_vctl(params, 0, FIN_HZ, 27.0))
    check("correction at lock is 0.25", abs(a - 0.25) < 1e-6, f"{a:.6f}")


def test_saturated_start():
    # Beyond the saturation the pump gives a fixed charge, so the line slews by a fixed step.
    params = linear_params(saturation_s=20e-12)
    step_s = 0.25 * 20e-12
    start_v = 0.4 + (0.9 * PERIOD_S / 2 - 500e-12) / 400e-12
    errors, _ = sequence(params, start_v, 40)
    steps = np.diff(errors[:10])
    check("saturated start slews 5 ps a cycle", np.allclose(steps, step_s, rtol=1e-9, atol=1e-18),
          f"steps {steps[:3]}")
    linear_from = int(np.argmax(np.abs(errors) <= 10e-12))
    check("slewing ends near the saturation", 11 <= linear_from <= 13, f"cycle {linear_from}")
    tail = errors[linear_from + 1:linear_from + 6] / errors[linear_from:linear_from + 5]
    check("after the slew the loop corrects a = 0.25", np.allclose(tail, 0.75, rtol=1e-9), f"{tail}")


def sequence(params, start_v, cycles):
    dll = Dll(params, FIN_HZ, start_v)
    errors = [dll.error_s]
    for _ in range(cycles):
        errors.append(dll.step(0, 0))
    return np.array(errors), dll


def test_bandwidth():
    bandwidth = correction_bandwidth_hz(0.25, 800e6) / 1e6
    check("bandwidth at a = 0.25 and 800 MHz is 36.9 MHz", abs(bandwidth - 36.9) < 0.05, f"{bandwidth:.3f} MHz")

    # compare with the sampled response on a grid
    for a in (0.05, 0.6):
        theta = np.linspace(1e-6, math.pi, 200001)
        gain = np.abs(a / (np.exp(1j * theta) - 1 + a))
        grid = theta[np.argmax(gain < 1 / math.sqrt(2))] / (2 * math.pi) * 600e6
        closed = correction_bandwidth_hz(a, 600e6)
        check(f"closed form matches the sampled response at a = {a}", abs(closed - grid) < 1e4,
              f"{closed / 1e6:.4f} against {grid / 1e6:.4f} MHz")
    check("an unstable correction fails", fails(lambda: correction_bandwidth_hz(2.1, 800e6), ValueError))

    # pick the highest whichever comes first
    slow = {"inside": True, "bandwidth_hz": 10e6, "correction": 0.07}
    fast = {"inside": True, "bandwidth_hz": 30e6, "correction": 0.2}
    outside = {"inside": False, "bandwidth_hz": 90e6, "correction": 0.7}
    for order in ([slow, fast, outside], [outside, fast, slow]):
        highest, low, high = worst_bandwidth(order)
        check("the highest bandwidth inside the window is picked", highest is fast and low == 0.07 and high == 0.2)


def test_flags():
    skew_s = 60e-12
    check("lock reads 000 and no short", tap_flags(PERIOD_S / 2, PERIOD_S, skew_s) == ((0, 0, 0), 0))
    check("three half periods read 010", tap_flags(1.5 * PERIOD_S, PERIOD_S, skew_s)[0] == (0, 1, 0))
    check("short below half a period less the skew",
          tap_flags(PERIOD_S / 2 - skew_s - 2e-12, PERIOD_S, skew_s)[1] == 1)
    check("not short inside the skew", tap_flags(PERIOD_S / 2 - skew_s + 2e-12, PERIOD_S, skew_s)[1] == 0)
    check("not short past half a period", tap_flags(PERIOD_S / 2 + 100e-12, PERIOD_S, skew_s)[1] == 0)

    # the same flags through the model's own line
    params = linear_params()
    lock_v = 0.4 + (PERIOD_S / 2 - 500e-12) / 400e-12
    dll = Dll(params, FIN_HZ, lock_v)
    check("the model at lock reads 000, short 0", dll.harm == (0, 0, 0) and dll.short == 0, f"{dll.harm} {dll.short}")
    short_v = 0.4 + (PERIOD_S / 2 - 60e-12 - 5e-12 - 500e-12) / 400e-12
    dll = Dll(params, FIN_HZ, short_v)
    check("the model short of the skew reads short 1", dll.short == 1 and dll.at_lo == 0)
    dll = Dll(params, FIN_HZ, 0.3)
    check("the model below vlo raises at_lo", dll.at_lo == 1 and dll.at_hi == 0)
    params = dict(params, monitor_lo_v=0.415, monitor_hi_v=0.99)
    check("at_lo follows the monitor's own threshold", Dll(params, FIN_HZ, 0.41).at_lo == 1
          and Dll(params, FIN_HZ, 0.42).at_lo == 0)
    check("at_hi follows the monitor's own threshold", Dll(params, FIN_HZ, 0.995).at_hi == 1
          and Dll(params, FIN_HZ, 0.985).at_hi == 0)


def test_clamp_and_search():
    params = linear_params(bands=3)
    dll = Dll(params, FIN_HZ, 0.9)
    for _ in range(20):
        dll.step(1, 0)
    expected = 0.9 - 20 * 10e6 * PERIOD_S
    check("the clamp slews at its fitted rate", abs(dll.vctl_v - expected) < 1e-12, f"{dll.vctl_v:.6f} V")
    for _ in range(100):
        dll.step(1, 0)
    check("the clamp stops at vlo", dll.vctl_v == 0.4, f"{dll.vctl_v}")

    # bands at vlo: 500, 600 and 720 ps against 625 - 60 ps
    check("the search picks the slowest band short by the skew", search_band(params, FIN_HZ, 27.0) == 0)
    check("the search picks a slower band at a lower frequency", search_band(params, 700e6, 27.0) == 1)
    check("no band is short at a high frequency", search_band(params, 1.2e9, 27.0) is None)


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def test_bad_parameters():
    params = linear_params()
    good = write(json.dumps(params))
    check("a good parameter file loads", load_params(good)["loop_cap_f"] == 3e-12)
    check("a missing file fails", fails(lambda: load_params(good + ".missing"), ParameterError))
    check("a garbled file fails", fails(lambda: load_params(write('{"vdd_v": 1.8, "line": [')), ParameterError))
    broken = copy.deepcopy(params)
    del broken["loop_cap_f"]
    check("a missing parameter fails", fails(lambda: load_params(write(json.dumps(broken))), ParameterError))
    broken = copy.deepcopy(params)
    broken["line"][0]["delay_s"][2] = broken["line"][0]["delay_s"][1]
    check("a line that stops slowing fails", fails(lambda: load_params(write(json.dumps(broken))), ParameterError))
    broken = copy.deepcopy(params)
    broken["skew_s"] = float("nan")
    check("a NaN fails", fails(lambda: load_params(write(json.dumps(broken))), ParameterError))
    broken = copy.deepcopy(params)
    broken["pump"][0]["charge_c"] = [-value for value in broken["pump"][0]["charge_c"]]
    check("a pump of the wrong sign fails", fails(lambda: load_params(write(json.dumps(broken))), ParameterError))
    broken = linear_params(bands=2)
    broken["line"] = broken["line"][1:]
    check("a missing line table fails", fails(lambda: load_params(write(json.dumps(broken))), ParameterError))


def trapezoid(time, edges, level=0.2, ramp=60e-12):
    """Differential clock with linear edges centred on the given rising and falling times."""
    values = np.full_like(time, -level)
    for rise, fall in edges:
        up = np.clip((time - rise) / ramp + 0.5, 0, 1)
        down = np.clip((time - fall) / ramp + 0.5, 0, 1)
        values += 2 * level * (up - down)
    return values


def test_staircase():
    period = PERIOD_S
    start = 0.5e-9
    levels = [0.5, 0.6, 0.7, 0.8]
    rise_delays = [400e-12, 500e-12, 640e-12, 900e-12]
    fall_delays = [410e-12, 520e-12, 650e-12, 920e-12]
    time = np.arange(0, start + 12.3 * period, 2e-12)
    tap0_edges, tap4_edges = [], []
    for cycle in range(12):
        level = cycle // 3
        rise = start + cycle * period + 80e-12
        tap0_edges.append((rise, rise + period / 2))
        tap4_edges.append((rise + rise_delays[level], rise + period / 2 + fall_delays[level]))
    table = {"time": time, "tap0": trapezoid(time, tap0_edges), "tap4": trapezoid(time, tap4_edges)}
    delays = staircase_delays(table, FIN_HZ, start, levels, 3)
    expected = [(r + f) / 2 for r, f in zip(rise_delays, fall_delays)]
    worst = max(abs(d - e) for d, e in zip(delays, expected))
    check("staircase delays are the mean of rise and fall", worst < 0.1e-12, f"worst {worst * 1e12:.3f} ps")

    # an inverted tap 4 puts every delay half a period off
    table["tap4"] = -table["tap4"]
    check("an inverted tap 4 fails", fails(lambda: staircase_delays(table, FIN_HZ, start, levels, 3), FitError))

    # a collapsed swing is no delay
    table["tap4"] = 0.1 * trapezoid(time, tap4_edges)
    check("a line that stops passing the clock gives no delay",
          all(d is None for d in staircase_delays(table, FIN_HZ, start, levels, 3)))


def test_pump_charges():
    # Each level's charge closes in on its settled value by 0.4 a cycle.
    period = PERIOD_S
    start = 0.5e-9
    errors = [-50e-12, 0.0, 50e-12]
    settled = [2e-15, 0.5e-16, -3e-15]
    cycles = 4
    time = np.arange(0, start + (cycles * 3 + 2.6) * period, 1e-12)
    clock = np.zeros_like(time)
    current = np.zeros_like(time)
    charge = 0.0
    expected = []
    for reference in range(cycles * 3 + 2):
        edge = start + reference * period + 200e-12
        clock[(time >= edge) & (time < edge + period / 2)] = 1.8
        level = (reference - 1) // cycles
        if 1 <= reference and level < 3:
            charge = 0.4 * charge + 0.6 * settled[level]
            pulse = (time >= edge + 100e-12) & (time < edge + 400e-12)
            current[pulse] = charge / 300e-12
            expected.append(charge)
    table = {"time": time, "clock": clock, "charge_current": current}
    levels = pump_charges(table, FIN_HZ, start, errors, cycles, 1.8)
    found = [value for level in levels for value in level]
    worst = max(abs(f - e) for f, e in zip(found, expected))
    check("pump charge of every cycle is recovered", len(found) == 12 and worst < 0.02e-15, f"{found}")
    limits = [settled_charge(level, 3e-15)[0] for level in levels]
    worst = max(abs(f - c) for f, c in zip(limits, settled))
    check("each level's settled charge is found", worst < 0.02e-15, f"{limits}")
    check("pump charges keep their sign", limits[0] > 0 > limits[2])


def review_tt_shares():
    shares = np.array([0.14, 0.55, 0.21, 0.07])
    return list(shares / shares.sum())


def test_late_charge():
    # The model's loop with the shares runs as e[n+1] = e[n] - a sum of g_k e[n-k].
    shares = review_tt_shares()
    params = linear_params(correction=0.15, shares=shares)
    start_v = 0.4 + (0.9 * PERIOD_S / 2 - 500e-12) / 400e-12
    errors, _ = sequence(params, start_v, 40)
    expected = sampled.run_loop(0.15, shares, [errors[0]], 40)
    worst = np.max(np.abs(errors[1:] - expected))
    check("the model's loop with late charge runs as the sampled loop", worst < 1e-17, f"worst {worst:.3g} s")
    check("its error decays by the dominant root", abs(errors[40] / errors[39] - sampled.decay_ratio(0.15, shares))
          < 1e-3, f"{errors[40] / errors[39]:.4f}")
    on_time, _ = sequence(linear_params(correction=0.15), start_v, 3)
    check("late charge leaves the first correction short", abs(errors[1] - errors[0]) < 0.5 * abs(on_time[1] - on_time[0]),
          f"{errors[1] - errors[0]:.3g} against {on_time[1] - on_time[0]:.3g} s")

    # The gain is taken with all the charge on time and the bandwidth with the shares.
    params = linear_params(correction=0.161, shares=shares)
    points = [point for point in operating_points(params, [780e6]) if point.get("inside")]
    check("the model's gain at lock ignores the shares", points and abs(points[0]["correction"] - 0.161) < 1e-6,
          f"{points}")
    bandwidth = points[0]["bandwidth_hz"] if points else 0.0
    check("a gain of 0.161 with the tt shares at 780 MHz has its -3 dB point at 28.8 MHz",
          abs(bandwidth / 1e6 - 28.8) < 0.1, f"{bandwidth / 1e6:.2f} MHz")
    check("read on time the same gain gives 21.8 MHz", abs(correction_bandwidth_hz(0.161, 780e6) / 1e6 - 21.8) < 0.1)

    # shares between two rows and broken shares
    params = linear_params(shares=[1.0])
    for row in params["pump"]:
        if row["vctl_v"] == 0.9:
            row["shares"] = [0.2, 0.8]
    found = Dll(params, FIN_HZ, 0.6).pump.shares(0.6, FIN_HZ, 27.0)
    check("shares interpolate a quarter of the way from one window edge", np.allclose(found, [0.8, 0.2]), f"{found}")
    broken = copy.deepcopy(params)
    broken["pump"][0]["shares"] = [0.5, 0.4]
    check("shares that do not sum to 1 fail", fails(lambda: load_params(write(json.dumps(broken))), ParameterError))
    broken = copy.deepcopy(params)
    del broken["pump"][1]["shares"]
    check("a pump row without shares fails", fails(lambda: load_params(write(json.dumps(broken))), ParameterError))

    # The clamp drops charge still on its way.
    params = linear_params(correction=0.15, shares=shares)
    dll = Dll(params, FIN_HZ, start_v)
    dll.step(0, 0)
    dll.step(1, 0)
    check("ctl_reset drops the charge still to arrive", dll.arriving_c == [], f"{dll.arriving_c}")


def write_run(table):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write("time clock charge_current\n")
    for row in zip(table["time"], table["clock"], table["charge_current"]):
        handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")
    handle.close()
    return handle.name


def test_pump_row():
    errors = [-0.3 * PERIOD_S, -60e-12, -25e-12, -10e-12, 0.0, 10e-12, 25e-12, 60e-12, 0.3 * PERIOD_S]
    run = {"fin_hz": FIN_HZ, "temp_c": -40.0, "vctl_v": 0.5, "error_s": errors, "start_s": 0.5e-9, "cycles": 6}
    # The clock leads the charge pulses, as the pumping time follows the sampling edge.
    table = pump_run([0.1, 0.55, 0.25, 0.1], errors, 6, clock_delay_s=100e-12)
    row = pump_row(dict(run, file=write_run(table)), 1.8, 3e-12)
    check("a pump run gives its shares", np.allclose(row["shares"][:4], [0.1, 0.55, 0.25, 0.1], atol=2e-3),
          f"{np.round(row['shares'], 4)}")
    expected = [0.5e-15 - 0.7e-3 * max(-60e-12, min(60e-12, error)) for error in errors]
    check("a pump run gives its settled charges", np.allclose(row["charge_c"], expected, rtol=0, atol=1e-19),
          f"{row['charge_c']}")
    check("the row keeps its temperature", row["temp_c"] == -40.0)
    try:
        pump_row(dict(run, file=write_run(pump_run([0.1, 0.55, 0.25, 0.1], errors, 6, gain_c_per_s=-0.7e-3))),
                 1.8, 3e-12)
        reason = ""
    except FitError as problem:
        reason = str(problem)
    check("a run without shares stops the fit, naming the run", "800 MHz, -40 C and 0.500 V" in reason, reason)


def closing_levels(ratio, settled=(2e-15, 0.5e-15, -3e-15), cycles=4):
    """Charges of levels that close in on their settled values by a ratio a cycle."""
    return [[value * (1 - ratio ** (k + 1)) for k in range(cycles)] for value in settled]


def test_unsettled_charge():
    # A level that closes in slower than the old cut of 0.6 settles at its limit, not at its last cycle.
    levels = closing_levels(0.7)
    found, ratio = settled_charge(levels[0], 3e-15)
    check("a level closing in by 0.7 a cycle settles at its limit", abs(found - 2e-15) < 1e-21 and
          abs(ratio - 0.7) < 1e-9, f"{found:.4g}")

    # Charge that arrives a whole cycle late is a share, not a carry-over of none.
    errors = [-0.3 * PERIOD_S, -60e-12, -25e-12, -10e-12, 0.0, 10e-12, 25e-12, 60e-12, 0.3 * PERIOD_S]
    run = {"fin_hz": FIN_HZ, "temp_c": 27.0, "vctl_v": 0.5, "error_s": errors, "start_s": 0.5e-9, "cycles": 6}
    row = pump_row(dict(run, file=write_run(pump_run([0.0, 1.0], errors, 6))), 1.8, 3e-12)
    check("charge a whole cycle late is found as the second share", np.allclose(row["shares"][:3], [0, 1, 0],
                                                                                 atol=2e-3),
          f"{np.round(row['shares'], 4)}")

    # Levels that still move stop the fit, naming the level.
    check("a level closing in by 0.9 a cycle stops the fit",
          fails(lambda: settled_charge(closing_levels(0.9)[0], 3e-15), FitError))
    check("a slow drift stops the fit", fails(lambda: settled_charge([4e-15, 3e-15, 2.2e-15, 1.5e-15], 4e-15),
                                              FitError))
    check("a level that turns back stops the fit",
          fails(lambda: settled_charge([2e-15, 3e-15, 2.4e-15, 3.1e-15], 3e-15), FitError))
    check("a level of two cycles stops the fit", fails(lambda: settled_charge([1e-15, 1e-15], 1e-15), FitError))
    try:
        settled_levels([[1e-15] * 4, [2e-15, 3e-15, 2.4e-15, 3.1e-15]], [-10e-12, 10e-12], "pump at test")
        reason = ""
    except FitError as problem:
        reason = str(problem)
    check("the fit names the level that has not settled", "pump at test, +10.0 ps" in reason, reason)
    found = settled_levels([[1e-15, 2e-15, 2e-15, 2e-15, 2.4e-15], [-1e-15, -2e-15, -2e-15, -2e-15, -2e-15]],
                          [-10e-12, 10e-12], "test")[0]
    check("a level settles without its last cycle, which holds the next level's first edge",
          [charge for charge, _ in found] == [2e-15, -2e-15], f"{found}")
    check("a small wobble within 2% of the largest charge stands",
          settled_charge([1e-15, 1.01e-15, 1.0e-15, 1.01e-15], 3e-15)[0] == 1.01e-15)
    check("a pump run without charge stops the fit",
          fails(lambda: settled_levels([[0.0] * 4] * 2, [-10e-12, 10e-12], "test"), FitError))


def test_temperatures():
    # At -40 C the pump gives twice the charge onto 2 pF instead of 3 pF.
    params = linear_params()
    cold = []
    for row in params["pump"]:
        cold.append(dict(row, temp_c=-40.0, charge_c=[2 * charge for charge in row["charge_c"]]))
    params["pump"] += cold
    params["loop_cap"].append({"temp_c": -40.0, "vctl_v": 0.7, "cap_f": 2e-12})
    lock_v = lock_vctl(params, 0, FIN_HZ, -40.0)
    for temp_c, expected in ((27.0, 0.25), (-40.0, 0.75), (-6.5, 0.25 * 1.5 * 3 / 2.5)):
        a = correction(params, 0, FIN_HZ, temp_c, lock_v)
        check(f"the correction at {temp_c:g} C uses that temperature's pump and capacitance",
              abs(a - expected) < 1e-6, f"{a:.6f} against {expected:.6f}")
    check("the capacitance is held past the coldest row", Dll(params, FIN_HZ, 0.7, -60.0).loop_cap_f == 2e-12)

    # each temperature needs its own full grid
    broken = copy.deepcopy(params)
    broken["pump"].pop()
    check("a pump table short of a row at one temperature fails", fails(lambda: load_params(write(json.dumps(broken))),
                                                                        ParameterError))
    broken = copy.deepcopy(params)
    del broken["loop_cap"][1]["temp_c"]
    check("a capacitance without its temperature fails", fails(lambda: load_params(write(json.dumps(broken))),
                                                               ParameterError))
    broken = copy.deepcopy(params)
    del broken["pump"][0]["temp_c"]
    check("a pump row without its temperature fails", fails(lambda: load_params(write(json.dumps(broken))),
                                                            ParameterError))


def long_line_params():
    """The linear line run on to three half periods at 800 MHz past its window."""
    params = linear_params()
    vctl = [0.4, 0.6, 0.8, 1.0, 1.3, 1.7]
    for row in params["line"]:
        row["vctl_v"] = vctl
        row["delay_s"] = [500e-12 + 400e-12 * (v - 0.4) if v <= 1.0 else 740e-12 + 3e-9 * (v - 1.0) for v in vctl]
    return params


def test_false_lock():
    # From a preset past a period the sampler sees a short line and the loop runs on to 3T/2.
    params = long_line_params()
    dll = Dll(params, FIN_HZ, 1.25)
    start_s = dll.delay_s
    for _ in range(200):
        dll.step(0, 0)
    check("a preset past a period starts beyond a period", start_s > PERIOD_S, f"{start_s * 1e12:.1f} ps")
    check("the loop locks at three half periods", abs(dll.delay_s - 1.5 * PERIOD_S) < 1e-13,
          f"{dll.delay_s * 1e12:.1f} ps")
    check("the folded error reads lock there", abs(dll.error_s) < 1e-13, f"{dll.error_s * 1e12:.2f} ps")
    check("the unfolded error reads a period there", abs(dll.unfolded_error_s - PERIOD_S) < 1e-13,
          f"{dll.unfolded_error_s * 1e12:.2f} ps")
    check("the tap flags read 010 there", dll.harm == (0, 1, 0), f"{dll.harm}")

    # from inside the window it locks at half a period
    dll = Dll(params, FIN_HZ, 0.6)
    for _ in range(200):
        dll.step(0, 0)
    check("a preset inside the window locks at half a period", abs(dll.unfolded_error_s) < 1e-13,
          f"{dll.unfolded_error_s * 1e12:.2f} ps")


def test_netlist_digest():
    cell = ".subckt cell a b vdd\n* load\nr1 a b 1k ; wire\n+ tc=0\n.ends\n"
    plain = write(cell)
    other = write("* Cell\n\n.subckt cell a b vdd\nr1 a b 1k tc=0\n.ends cell\n.subckt top a vdd\nx1 a a vdd cell\n.ends\n")
    first = netlist_digest([plain])
    second = netlist_digest([other])
    check("comments, continuations and .ends names do not change a cell's digest",
          first["cells"] == ["cell"] and second["cells"] == ["cell", "top"]
          and netlist_digest([write(cell.replace("* load", "* other load"))]) == first)
    check("a changed device changes the digest", netlist_digest([write(cell.replace("1k", "2k"))]) != first)
    check("a missing netlist fails", fails(lambda: netlist_digest([plain + ".missing"]), FitError))
    check("a cell defined twice fails", fails(lambda: netlist_digest([plain, plain]), FitError))
    check("a cell without .ends fails", fails(lambda: netlist_digest([write(".subckt cell a\nr1 a 0 1\n")]), FitError))


def test_committed_netlists():
    # The logic bench's typical parameters must come from the circuits in analog/.
    root = os.path.dirname(HERE)
    params = load_params(os.path.join(HERE, "cases", "model_tt.json"))
    recorded = params.get("netlists") or {}
    drawn = recorded.get("drawn") or {}
    paths = []
    for name in recorded.get("cells", []):
        found = [path for path in (os.path.join(root, "analog", f"{name}.spice"),
                                   os.path.join(root, "analog", "top", f"{name}.spice")) if os.path.exists(path)]
        paths += found[:1]
    check("the committed parameters name the netlists they were fitted on",
          len(paths) == len(recorded.get("cells", [])) > 0, f"{recorded}")
    current = netlist_digest(paths)["sha256"] if paths else "no netlist"
    check("the committed parameters were fitted on the netlists in analog/", current == recorded.get("sha256"),
          f"fitted on {recorded.get('sha256')}, analog/ gives {current}; run make model-params")
    scripts = sorted(os.path.splitext(name)[0] for name in os.listdir(os.path.join(root, "layout"))
                     if name.endswith(".tcl"))
    now = drawn_digest(root, scripts)
    check("the committed parameters were fitted on the drawn cells of layout/", sorted(drawn) == scripts and drawn == now,
          f"fitted on {drawn}, layout/ gives {now}; run make model-params")


def test_drawn_digest():
    root = tempfile.mkdtemp()
    os.makedirs(os.path.join(root, "layout"))
    os.makedirs(os.path.join(root, "analog"))
    with open(os.path.join(root, "analog", "cell.spice"), "w", encoding="utf-8") as handle:
        handle.write(".subckt cell a b\nr1 a b 1k\n.ends\n")
    with open(os.path.join(root, "analog", "plain.spice"), "w", encoding="utf-8") as handle:
        handle.write(".subckt plain a b\nr1 a b 1k\n.ends\n")
    with open(os.path.join(root, "layout", "cell.tcl"), "w", encoding="utf-8") as handle:
        handle.write("box 0 0 1 1\n")
    first = drawn_digest(root, ["plain", "cell"])
    check("only a cell with a layout script is recorded as drawn", sorted(first) == ["cell"], f"{first}")
    with open(os.path.join(root, "layout", "cell.tcl"), "a", encoding="utf-8") as handle:
        handle.write("paint m1\n")
    second = drawn_digest(root, ["cell"])
    with open(os.path.join(root, "analog", "cell.spice"), "w", encoding="utf-8") as handle:
        handle.write(".subckt cell a b\nr1 a b 2k\n.ends\n")
    third = drawn_digest(root, ["cell"])
    check("a changed layout script or schematic changes a drawn cell's digest",
          len({first["cell"], second["cell"], third["cell"]}) == 3)
    os.remove(os.path.join(root, "analog", "cell.spice"))
    check("a drawn cell without its schematic fails", fails(lambda: drawn_digest(root, ["cell"]), FitError))


def test_tables():
    path = write("time v(a)\n0 1\n1e-9 2\n")
    check("a wrdata table reads", list(read_table(path)["v(a)"]) == [1.0, 2.0])
    check("a missing table fails", fails(lambda: read_table(path + ".missing"), FitError))
    check("a short row fails", fails(lambda: read_table(write("time v(a)\n0 1\n1e-9\n")), FitError))
    check("a garbled value fails", fails(lambda: read_table(write("time v(a)\n0 1\n1e-9 nan\n")), FitError))
    vctl = np.linspace(0.1, 1.7, 17)
    current = -20e-6 * np.tanh((vctl - 0.55) / 0.05)
    _, _, target = clamp_table({"time": vctl * 1e-6, "vctl_v": vctl, "clamp_current": current})
    check("the clamp target is where its current balances", abs(target - 0.55) < 1e-3, f"{target:.4f} V")
    reads = np.arange(26) * 20e-9 + 19e-9
    time = np.arange(0, 520e-9, 1e-9)
    vctl = np.concatenate([np.linspace(0.47, 0.53, 13), np.linspace(0.87, 0.93, 13)])[np.minimum(time // 20e-9, 25).astype(int)]
    table = {"time": time, "vctl_v": vctl, "at_lo_v": np.where(vctl <= 0.512, 1.8, 0.0),
             "at_hi_v": np.where(vctl >= 0.887, 1.8, 0.0)}
    found = monitor_thresholds(table, reads, 1.8)
    check("monitor thresholds are found between the staircase levels",
          abs(found["at_lo_v"] - 0.5125) < 1e-6 and abs(found["at_hi_v"] - 0.8875) < 1e-6, f"{found}")
    noisy = dict(table, at_hi_v=np.where((vctl >= 0.884) & (np.abs(vctl - 0.89) > 0.001), 1.8, 0.0))
    found = monitor_thresholds(noisy, reads, 1.8)
    check("a threshold read both ways over one step lies in that step's middle",
          abs(found["at_hi_v"] - 0.8875) < 1e-6, f"{found}")
    table["at_hi_v"] = 1.8 - table["at_hi_v"]
    check("a monitor flag of the wrong sense fails", fails(lambda: monitor_thresholds(table, reads, 1.8), FitError))
    check("crossings find a rising edge", np.allclose(crossings(np.array([0, 1.0]), np.array([-1, 1.0])), [0.5]))
    check("settling fails on a NaN", fails(lambda: settling_time_s(np.arange(30), [1.0] + [np.nan] * 29), ValueError))


def band_rows(slopes, errors=(-10e-12, 10e-12), offset_c=0.3e-15):
    """Band table rows whose charges close in on offset - slope * error by 0.4 a cycle."""
    rows = ["band error_s charge_1_c charge_2_c charge_3_c charge_4_c"]
    for band, slope in enumerate(slopes):
        for error in errors:
            settled = offset_c - slope * error
            charges = [settled * (1 - 0.4 ** (k + 1)) for k in range(4)]
            rows.append(f"{band} {error:g} " + " ".join(f"{charge:.12g}" for charge in charges))
    return rows


def test_band_table():
    slopes = [2e-4 * (1 - band / 14) for band in range(8)]
    rows = band_rows(slopes)
    found = band_slopes(read_band_table(write("\n".join(rows) + "\n")))
    worst = max(abs(f / s - 1) for f, s in zip(found, slopes))
    check("band slopes are found through a settling pump and an offset", worst < 1e-6, f"{found}")
    scale = [slope / found[0] for slope in found]
    check("band 7 scales to half of band 0", abs(scale[7] - 0.5) < 1e-6, f"{scale[7]:.6f}")

    # rows in the other order give the same slopes
    again = band_slopes(read_band_table(write("\n".join([rows[0]] + rows[:0:-1]))))
    check("row order does not matter", max(abs(a / f - 1) for a, f in zip(again, found)) < 1e-12)

    # broken tables
    path = write("\n".join(rows[:5] + rows[7:]))
    check("a missing band fails", fails(lambda: read_band_table(path), FitError))
    garbled = rows.copy()
    garbled[6] = garbled[6].replace("e-", "x-", 1)
    check("a garbled value fails", fails(lambda: read_band_table(write("\n".join(garbled))), FitError))
    garbled = rows.copy()
    garbled[6] = garbled[6] + " 1e-15"
    check("a row with an extra value fails", fails(lambda: read_band_table(write("\n".join(garbled))), FitError))
    garbled = rows.copy()
    garbled[6] = "nan" + garbled[6][1:]
    check("a band that is not a number fails", fails(lambda: read_band_table(write("\n".join(garbled))), FitError))
    check("a missing table fails", fails(lambda: read_band_table(path + ".missing"), FitError))
    check("a table without its header fails", fails(lambda: read_band_table(write("\n".join(rows[1:]))), FitError))
    reversed_sign = band_rows(slopes[:3] + [-slopes[3]] + slopes[4:])
    check("a band that corrects the wrong way fails",
          fails(lambda: band_slopes(read_band_table(write("\n".join(reversed_sign)))), FitError))
    one_sided = band_rows(slopes, errors=(10e-12, 20e-12))
    check("a band without a negative error fails",
          fails(lambda: band_slopes(read_band_table(write("\n".join(one_sided)))), FitError))

    # the model applies the scale in each band
    params = linear_params(bands=2)
    params["pump_band_scale"] = [1.0, 0.5]
    gains = [correction(params, band, FIN_HZ, 27.0, lock_vctl(params, band, FIN_HZ, 27.0)) for band in (0, 1)]
    ratio = gains[1] / gains[0]
    check("a band scale of 0.5 halves that band's correction", abs(ratio - 0.5) < 1e-6, f"{ratio:.6f}")
    params["pump_band_scale"] = [1.0, 0.0]
    check("a band scale of zero fails", fails(lambda: load_params(write(json.dumps(params))), ParameterError))


def review_shares():
    shares = np.array([0.14, 0.55, 0.21, 0.07])
    return shares / shares.sum()


def test_sampled_roots():
    roots = sampled.characteristic_roots(0.3, [1.0])
    check("a first-order loop has its one root at 1 - a", len(roots) == 1 and abs(roots[0] - 0.7) < 1e-12,
          f"{roots}")
    shares = review_shares()
    ratio = sampled.decay_ratio(0.15, shares)
    check("the tt shares decay by 0.80 a cycle at a gain of 0.15", abs(ratio - 0.80) < 0.005, f"{ratio:.4f}")
    gains = np.arange(0.05, 0.4, 0.001)
    ratios = [sampled.decay_ratio(gain, shares) for gain in gains]
    best = int(np.argmin(ratios))
    check("the tt shares decay fastest, about 0.61, near a gain of 0.2",
          abs(ratios[best] - 0.61) < 0.01 and abs(gains[best] - 0.2) < 0.01,
          f"{ratios[best]:.4f} at {gains[best]:.3f}")
    roots = sampled.characteristic_roots(0.25, shares)
    check("beyond 0.2 the dominant roots are a complex pair", np.any(np.abs(roots.imag) > 0.1), f"{roots}")

    # The roots are those of the loop itself, so a run of it decays by the dominant one.
    errors = loop_cases.late_loop(0.15, shares, 1.0, 0.0, 80)
    check("a run of the loop decays by its dominant root", abs(errors[60] / errors[59] - ratio) < 1e-6,
          f"{errors[60] / errors[59]:.6f}")
    check("shares that do not sum to 1 fail", fails(lambda: sampled.decay_ratio(0.15, [0.5, 0.4]), ValueError))
    check("a gain of zero fails", fails(lambda: sampled.decay_ratio(0.0, shares), ValueError))
    check("shares holding a NaN fail", fails(lambda: sampled.decay_ratio(0.1, [np.nan, 1.0]), ValueError))


def test_sampled_bandwidth():
    worst = 0.0
    for gain in (0.02, 0.05, 0.15, 0.25, 0.6, 0.9, 1.2):
        worst = max(worst, abs(sampled.bandwidth_hz(gain, [1.0], 700e6) - correction_bandwidth_hz(gain, 700e6)))
    check("with all the charge on time the bandwidth is the first-order closed form", worst < 1.0,
          f"worst {worst:.3g} Hz")
    shares = review_shares()
    with_shares = sampled.bandwidth_hz(0.25, shares, 800e6)
    check("a gain of 0.25 with the tt shares reaches about 58 MHz", abs(with_shares / 1e6 - 58) < 1.5,
          f"{with_shares / 1e6:.2f} MHz")
    theta = 2 * math.pi * with_shares / 800e6
    magnitude = sampled.response(0.25, shares, theta)
    check("the response is 3 dB down at the bandwidth", abs(magnitude - 1 / math.sqrt(2)) < 1e-9, f"{magnitude:.9f}")
    check("the same gain read first-order gives 37 MHz", abs(correction_bandwidth_hz(0.25, 800e6) / 1e6 - 37.0) < 0.5)
    check("an unstable loop has no bandwidth", fails(lambda: sampled.bandwidth_hz(1.3, shares, 800e6), ValueError))
    check("a gain of 2.5 on time is unstable", fails(lambda: sampled.bandwidth_hz(2.5, [1.0], 800e6), ValueError))


def pump_run(shares, errors, cycles, fin_hz=800e6, start=0.5e-9, gain_c_per_s=0.7e-3, clip_s=60e-12,
             offset_c=0.5e-15, clock_delay_s=150e-12):
    """Pump run whose charge for the error of sample n first acts on sample n + 1 + k with share k.

    Each share is delivered 0.1 to 0.3 of a period after a reference edge, after the last stage
    passing of that sample's edge and before the first of the next."""
    period = 1.0 / fin_hz
    samples = cycles * len(errors)
    time = np.arange(0, start + (samples + 1.6) * period, 2e-12)
    clock = np.zeros_like(time)
    current = np.zeros_like(time)
    for reference in range(samples + 2):
        edge = start + reference * period + clock_delay_s
        clock[(time >= edge) & (time < edge + period / 2)] = 1.8
    for sample in range(1, samples + 1):
        error = errors[(sample - 1) // cycles]
        charge = offset_c - gain_c_per_s * max(-clip_s, min(clip_s, error))
        for lag, share in enumerate(shares):
            begin = start + (sample + lag) * period + 0.1 * period
            pulse = (time >= begin) & (time < begin + 0.2 * period)
            current[pulse] += share * charge / (0.2 * period)
    return {"time": time, "clock": clock, "charge_current": current}


def test_late_shares():
    period = PERIOD_S
    errors = [-0.3 * period, -60e-12, -25e-12, -10e-12, 0.0, 10e-12, 25e-12, 60e-12, 0.3 * period]
    shares = [0.1, 0.55, 0.25, 0.1]
    table = pump_run(shares, errors, 6)
    found = sampled.late_shares(table, FIN_HZ, 0.5e-9, errors, 6, 1.8)
    check("the late-charge shares of a known pump are found",
          len(found) == 6 and np.allclose(found[:4], shares, atol=2e-3) and np.all(np.abs(found[4:]) < 2e-3),
          f"{np.round(found, 4)}")
    check("the shares sum to 1", abs(found.sum() - 1) < 1e-12)

    # a charge that comes a cycle earlier puts its share one lag earlier
    early = sampled.late_shares(pump_run([0.55, 0.25, 0.1, 0.1], errors, 6), FIN_HZ, 0.5e-9, errors, 6, 1.8)
    check("a swapped order of delivery is seen", abs(early[0] - 0.55) < 2e-3 and abs(early[1] - 0.25) < 2e-3,
          f"{np.round(early, 4)}")

    # A charge delivered between the passing of the first and the second stage acts on the last three
    # stages of that sample and on the first of the next.
    time = np.arange(0, 10e-9, 1e-12)
    current = np.zeros_like(time)
    middle = 0.5e-9 + 4 * period - period / 2 + 1.5 * period / 8
    current[(time >= middle - 5e-12) & (time < middle + 5e-12)] = 1e-15 / 10e-12
    charges = sampled.sample_charges({"time": time, "charge_current": current}, FIN_HZ, 0.5e-9, 6)
    check("a charge between two stage passings splits 3 to 1 between two samples",
          abs(charges[3] - 0.75e-15) < 1e-18 and abs(charges[4] - 0.25e-15) < 1e-18, f"{charges}")

    # failures
    wrong = pump_run(shares, errors, 6, gain_c_per_s=-0.7e-3)
    check("a pump that drives the error away gives no shares",
          fails(lambda: sampled.late_shares(wrong, FIN_HZ, 0.5e-9, errors, 6, 1.8), ValueError))
    far = [-0.3 * period, -60e-12, 60e-12, 0.3 * period]
    check("a run with no levels near lock gives no shares",
          fails(lambda: sampled.late_shares(pump_run(shares, far, 6), FIN_HZ, 0.5e-9, far, 6, 1.8), ValueError))
    stopped = dict(table, clock=np.zeros_like(table["clock"]))
    check("a run without its sampling clock fails",
          fails(lambda: sampled.late_shares(stopped, FIN_HZ, 0.5e-9, errors, 6, 1.8), ValueError))
    short = {name: values[:len(values) // 2] for name, values in table.items()}
    check("a run cut short fails", fails(lambda: sampled.late_shares(short, FIN_HZ, 0.5e-9, errors, 6, 1.8),
                                         ValueError))
    try:
        sampled.late_shares(wrong, FIN_HZ, 0.5e-9, errors, 6, 1.8)
        reason = ""
    except ValueError as problem:
        reason = str(problem)
    check("the reason names the step that failed", "does not drive the error back" in reason, reason)

    # interpolate between two window edges, in either order
    low, high = np.array([0.2, 0.6, 0.2]), np.array([0.1, 0.5, 0.3, 0.1])
    middle = sampled.interpolate_shares([(0.5, low), (0.9, high)], 0.6)
    again = sampled.interpolate_shares([(0.9, high), (0.5, low)], 0.6)
    check("shares interpolate a quarter of the way between two rows",
          np.allclose(middle, [0.175, 0.575, 0.225, 0.025]) and np.allclose(middle, again), f"{middle}")
    check("shares are held past the last row", np.allclose(sampled.interpolate_shares([(0.5, low), (0.9, high)],
                                                                                      1.2), high))

    # linear span of a pump that clips at 60 ps
    charges = [0.5e-15 - 0.7e-3 * max(-60e-12, min(60e-12, error)) for error in errors]
    check("a pump clipped at 60 ps is linear to 60 ps", abs(sampled.linear_span(errors, charges) - 60e-12) < 1e-15,
          f"{sampled.linear_span(errors, charges) * 1e12:.1f} ps")
    charges = [0.5e-15 - 0.7e-3 * max(-25e-12, min(60e-12, error)) for error in errors]
    check("the nearer side sets the linear span", abs(sampled.linear_span(errors, charges) - 25e-12) < 1e-15)
    check("the linear span of each side is its own",
          abs(sampled.linear_span(errors, charges, (1,)) - 60e-12) < 1e-15
          and abs(sampled.linear_span(errors, charges, (-1,)) - 25e-12) < 1e-15)
    check("a side that is neither above nor below lock fails",
          fails(lambda: sampled.linear_span(errors, charges, (0,)), ValueError))
    check("a loop that starts below lock and never passes it lies below lock",
          sampled.sides_of_lock(read_case("loop_delayed.txt")[0]) == (-1,))
    check("a loop that rings through lock lies on both sides",
          sampled.sides_of_lock(loop_cases.late_loop(1.5, [1.0], 100e-12, 0.0, 60)) == (1, -1))
    check("a loop that never leaves its scatter has no side",
          fails(lambda: sampled.sides_of_lock(np.full(40, 3e-12)), ValueError))
    check("a pump that drives the wrong way has no linear span",
          fails(lambda: sampled.linear_span(errors, [-charge for charge in charges]), ValueError))


def read_case(name):
    rows = np.loadtxt(os.path.join(CASES, name), skiprows=1)
    return rows[:, 1], rows[:, 2]


def test_fit_gain():
    # start-up artefact in the first cycle, left out as the loop bench does
    errors, _ = read_case("loop_startup.txt")
    shares = np.array(loop_cases.SHARES_600)
    gain, first, last = sampled.fit_gain(errors[1:], shares, 90e-12)
    check("the 600 MHz start-up case gives its gain of 0.107", abs(gain - 0.107) < 0.001, f"{gain:.4f}")
    check("its fit starts where the pump turns linear", first > 3 and last > first + 20, f"{first} to {last}")
    ratio = sampled.decay_ratio(gain, shares)
    check("its decay ratio is 0.876", abs(ratio - 0.876) < 0.002, f"{ratio:.4f}")

    # a slew that turns linear near lock, from a pump that saturates as 40 ps tanh(e / 40 ps)
    errors, _ = read_case("loop_slew.txt")
    shares = np.array(loop_cases.SHARES_800)
    levels = np.array([-0.15 * PERIOD_S, -60e-12, -25e-12, -10e-12, 0.0, 10e-12, 25e-12, 60e-12, 0.15 * PERIOD_S])
    span = sampled.linear_span(levels, -40e-12 * np.tanh(levels / 40e-12))
    check("the soft pump is linear within 10% to 25 ps", abs(span - 25e-12) < 1e-15, f"{span * 1e12:.1f} ps")
    gain, first, _ = sampled.fit_gain(errors, shares, span)
    check("the slewing case gives its small-signal gain of 0.187 within 3%", abs(gain / 0.187 - 1) < 0.03,
          f"{gain:.4f}")
    check("its fit leaves out the slewing cycles", abs(errors[first - 1] - errors[-1]) < span)
    wide, _, _ = sampled.fit_gain(errors, shares, 1e-9)
    check("a fit through the slewing cycles reads a lower gain", wide < 0.9 * gain, f"{wide:.4f}")

    # a delayed charge that a first-order reading would take for a gain of 0.30
    errors, _ = read_case("loop_delayed.txt")
    gain, first, last = sampled.fit_gain(errors, shares, 200e-12)
    bandwidth = sampled.bandwidth_hz(gain, shares, FIN_HZ)
    ratio = sampled.decay_ratio(gain, shares)
    correction_first = 1 - ratio
    bandwidth_first = sampled.bandwidth_hz(correction_first, [1.0], FIN_HZ)
    check("the delayed case gives its gain of 0.187", abs(gain - 0.187) < 0.001, f"{gain:.4f}")
    check("its decay of 0.70 reads as 37 MHz with the shares and 46 MHz first-order",
          abs(ratio - 0.70) < 0.005 and abs(bandwidth / 1e6 - 36.8) < 0.5 and abs(bandwidth_first / 1e6 - 45.9) < 0.5,
          f"{ratio:.4f}, {bandwidth / 1e6:.2f} and {bandwidth_first / 1e6:.2f} MHz")
    check("read first-order its correction is 0.30", abs(correction_first - 0.30) < 0.005)

    # shares in the other order give another gain
    flipped = sampled.fit_gain(errors, shares[::-1], 200e-12)[0]
    check("the shares' order matters to the gain", abs(flipped - gain) > 0.02, f"{flipped:.4f}")

    # broken inputs
    check("too few cycles below the ceiling fail", fails(lambda: sampled.fit_gain(errors, shares, 0.2e-12),
                                                         ValueError))
    check("a short run fails", fails(lambda: sampled.fit_gain(errors[:15], shares, 200e-12), ValueError))
    garbled = errors.copy()
    garbled[5] = np.nan
    check("a NaN among the errors fails", fails(lambda: sampled.fit_gain(garbled, shares, 200e-12), ValueError))
    check("a flat run fails", fails(lambda: sampled.fit_gain(np.full(60, 3e-12), shares, 200e-12), ValueError))


if __name__ == "__main__":
    for test in (test_geometric_settling, test_saturated_start, test_bandwidth, test_flags, test_clamp_and_search,
                 test_bad_parameters, test_staircase, test_pump_charges, test_unsettled_charge,
                 test_late_charge, test_pump_row, test_temperatures, test_false_lock, test_netlist_digest,
                 test_drawn_digest, test_committed_netlists, test_tables, test_band_table, test_sampled_roots, test_sampled_bandwidth,
                 test_late_shares, test_fit_gain):
        try:
            test()
        except Exception as problem:  # a test that crashes counts as failed
            check(test.__name__, False, f"raised {type(problem).__name__}: {problem}")
    print(f"model_test: {results['passed']} passed, {results['failed']} failed")
    sys.exit(1 if results["failed"] or not results["passed"] else 0)
