"""Loop analysis on the phase-domain model"""

import math

import numpy as np
from scipy.optimize import brentq

from dll import Dll
from sampled import bandwidth_hz


def search_band(params, fin_hz, temp_c):
    """Slowest band short of half a period by more than the skew at the clamp target, or None."""
    dll = Dll(params, fin_hz, params["vlo_v"], temp_c)
    probe_v = dll.clamp_target_v()
    limit_s = dll.period_s / 2 - dll.skew_s
    chosen, chosen_delay_s = None, -math.inf
    for band in dll.line.bands:
        delay_s = dll.line.delay_s(probe_v, band, fin_hz, dll.temp_c)
        if delay_s < limit_s and delay_s > chosen_delay_s:
            chosen, chosen_delay_s = band, delay_s
    return chosen


def charge_at(dll, band, vctl_v):
    """Pump charge per cycle with the line at vctl."""
    dll.band = band
    dll.vctl_v = vctl_v
    dll._sample()
    return dll.pump.charge_c(dll.error_s, vctl_v, dll.fin_hz, dll.temp_c, band)


def lock_vctl(params, band, fin_hz, temp_c, points=400):
    """Lowest vctl where the pump charge falls through zero, a stable lock, or None."""
    dll = Dll(params, fin_hz, params["vlo_v"], temp_c)
    low_v, high_v = dll.line.vctl_range(band, dll.temp_c)
    grid = np.linspace(low_v, high_v, points)
    charges = [charge_at(dll, band, vctl_v) for vctl_v in grid]
    for index in range(points - 1):
        if charges[index] > 0 >= charges[index + 1]:
            return brentq(lambda vctl_v: charge_at(dll, band, vctl_v), grid[index], grid[index + 1],
                          xtol=1e-7)
    return None


def correction(params, band, fin_hz, temp_c, vctl_v, step_v=1e-3):
    """Loop gain a near vctl, 1 - d(error next)/d(error) with all of a cycle's charge on time."""
    errors, nexts = [], []
    for offset_v in (-step_v, step_v):
        dll = Dll(params, fin_hz, vctl_v + offset_v, temp_c)
        dll.late_charge = False
        dll.band = band
        dll._sample()
        errors.append(dll.error_s)
        nexts.append(dll.step(0, band))
    if errors[1] == errors[0]:
        raise ValueError(f"the line does not move with vctl at {vctl_v:.3f} V in band {band}")
    return 1.0 - (nexts[1] - nexts[0]) / (errors[1] - errors[0])


def error_sequence(params, band, fin_hz, vctl_v, cycles, temp_c=None):
    """Phase error at the start and after each of a number of cycles with the loop closed."""
    dll = Dll(params, fin_hz, vctl_v, temp_c)
    dll.band = band
    dll._sample()
    errors = [dll.error_s]
    for _ in range(cycles):
        errors.append(dll.step(0, band))
    return np.array(errors), dll


def settling_time_s(times_s, errors_s, fraction=0.1, cycles=10):
    """Time after which the error stays within a fraction of the initial step of its final value."""
    times_s = np.asarray(times_s, dtype=float)
    errors_s = np.asarray(errors_s, dtype=float)
    if len(times_s) != len(errors_s):
        raise ValueError(f"{len(times_s)} cycle times for {len(errors_s)} phase errors")
    if len(errors_s) < 2 * cycles + 2:
        raise ValueError(f"{len(errors_s)} phase errors are too few to judge settling")
    if not np.all(np.isfinite(errors_s)) or not np.all(np.diff(times_s) > 0):
        raise ValueError("the phase errors or their times are not usable")
    final = np.mean(errors_s[-cycles:])
    step = abs(errors_s[0] - final)
    if step == 0:
        raise ValueError("the phase error shows no initial step")
    band = fraction * step
    if abs(final - np.mean(errors_s[-2 * cycles:-cycles])) > band / 4:
        raise ValueError("the phase error still moves over the last cycles")
    outside = np.nonzero(np.abs(errors_s - final) > band)[0]
    last = outside[-1]
    if last >= len(errors_s) - cycles - 1:
        raise ValueError("the phase error has not settled before the last cycles")
    e0 = abs(errors_s[last] - final)
    e1 = abs(errors_s[last + 1] - final)
    entry = times_s[last] + (e0 - band) / (e0 - e1) * (times_s[last + 1] - times_s[last])
    return entry - times_s[0]


def operating_points(params, frequencies_hz):
    """Lock points of the bands that the search picks, at every fitted temperature pair.

    The search runs at one temperature and the loop then locks at each of the others, as after a drift."""
    temps_c = sorted({row["temp_c"] for row in params["line"]})
    points = []
    for fin_hz in frequencies_hz:
        for search_temp_c in temps_c:
            band = search_band(params, fin_hz, search_temp_c)
            if band is None:
                points.append({"fin_hz": fin_hz, "search_temp_c": search_temp_c, "band": None})
                continue
            for temp_c in temps_c:
                point = {"fin_hz": fin_hz, "search_temp_c": search_temp_c, "temp_c": temp_c, "band": band}
                vctl_v = lock_vctl(params, band, fin_hz, temp_c)
                point["vctl_v"] = vctl_v
                if vctl_v is not None:
                    dll = Dll(params, fin_hz, vctl_v, temp_c)
                    point["inside"] = dll.monitor_lo_v < vctl_v < dll.monitor_hi_v
                    point["correction"] = correction(params, band, fin_hz, temp_c, vctl_v)
                    point["shares"] = dll.pump.shares(vctl_v, fin_hz, dll.temp_c)
                    point["bandwidth_hz"] = bandwidth_hz(point["correction"], point["shares"], fin_hz)
                points.append(point)
    return points


def worst_bandwidth(points):
    """Highest bandwidth and the extreme corrections over the points locked inside the window."""
    locked = [point for point in points if point.get("inside")]
    if not locked:
        raise ValueError("no operating point locks inside the window")
    highest = max(locked, key=lambda point: point["bandwidth_hz"])
    corrections = [point["correction"] for point in locked]
    return highest, min(corrections), max(corrections)
