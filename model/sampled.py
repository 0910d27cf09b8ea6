"""Sampled loop with late charge"""

import math

import numpy as np
from scipy.optimize import brentq, minimize_scalar

STAGES = 4


def crossings(time, values, level=0.0, rising=True):
    """Times at which a waveform crosses a level, by linear interpolation."""
    above = values >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    change = change[above[change + 1] == rising]
    t0, t1 = time[change], time[change + 1]
    v0, v1 = values[change], values[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cumulative_charge(time, current):
    """Charge into vctl from the start of a run up to each time point, by the trapezoid rule."""
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))


def clock_edges(table, fin_hz, start_s, references, vdd_v):
    """Rising edge of the sampling clock that follows each of the given reference edges of a pump run.

    Raises ValueError when an edge is missing or comes more than half a period late."""
    time = np.asarray(table["time"], dtype=float)
    edges = crossings(time, np.asarray(table["clock"], dtype=float), vdd_v / 2)
    period_s = 1.0 / fin_hz
    found = []
    for reference in references:
        reference_s = start_s + reference * period_s
        later = edges[edges > reference_s]
        if len(later) == 0 or later[0] - reference_s > period_s / 2:
            raise ValueError(f"no sampling clock edge follows reference edge {reference} of the pump run")
        found.append(later[0])
    return np.array(found)


def _shares_vector(shares):
    shares = np.asarray(shares, dtype=float)
    if shares.ndim != 1 or len(shares) == 0 or not np.all(np.isfinite(shares)):
        raise ValueError(f"the late-charge shares must be a list of numbers, not {shares!r}")
    if abs(shares.sum() - 1) > 1e-6:
        raise ValueError(f"the late-charge shares sum to {shares.sum():.6f}, not 1")
    return shares


def _gain(gain):
    if isinstance(gain, bool) or not isinstance(gain, (int, float, np.floating)) or not math.isfinite(gain):
        raise ValueError(f"the loop gain must be a finite number, not {gain!r}")
    if gain <= 0:
        raise ValueError(f"the loop gain must be positive, not {gain}")
    return float(gain)


def sample_charges(table, fin_hz, start_s, samples):
    """Charge that acts first on each compared edge, for reference edges 1 to samples.

    table holds the time, clock and charge_current columns of one pump run of bench/fit.tcl,
    whose reference rises at start_s + n / fin_hz. Returns the charge of samples 1 to samples, each
    the charge that reached vctl after the edge compared at the sample before had passed its
    stages and before this sample's edge passed them."""
    time = np.asarray(table["time"], dtype=float)
    current = np.asarray(table["charge_current"], dtype=float)
    period_s = 1.0 / fin_hz

    # The detector compares tap 0 with the inverted tap 4 at each reference rising edge, and the
    # edge compared at sample n entered the line half a period earlier and left stage k at
    # T/2 + k T/8 after it. Charge that arrives before the edge passes a stage sets that stage's
    # delay for it, so each sample sees the mean over the four stages of the charge up to the
    # passing times.
    passing = [(-0.5 + stage / (2.0 * STAGES)) * period_s for stage in range(1, STAGES + 1)]
    cumulative = cumulative_charge(time, current)
    seen = []
    for sample in range(samples + 1):
        times = [start_s + sample * period_s + offset for offset in passing]
        if times[-1] > time[-1]:
            raise ValueError(f"the pump run does not cover the edge compared at reference edge {sample}")
        seen.append(float(np.mean(np.interp(times, time, cumulative))))
    return np.diff(seen)


def late_shares(table, fin_hz, start_s, errors_s, cycles, vdd_v, linear_s=10e-12, lags=None):
    """Shares g_0, g_1, ... of a cycle's charge that first act on each following compared edge.

    table holds the time, clock and charge_current columns that fit::pump_job writes with wrdata
    for one pump run, fin_hz is that run's reference frequency, start_s the time of its reference
    edge 0, errors_s its phase error levels in order, cycles the reference cycles each level is
    held and vdd_v the supply for the clock's threshold. The sampler sees level j's error at
    reference edges cycles*j+1 to cycles*j+cycles. Each step between two levels within linear_s of
    lock gives the response of the charge per sample to a step of error, and the shares are the
    increments of that response, g_0 the share before the very next compared edge. They are the
    mean over those steps, up to lags (cycles by default), and sum to 1 over the lags seen.
    Raises ValueError with the reason when no step near lock gives usable shares."""
    if fin_hz <= 0 or cycles < 2:
        raise ValueError(f"a pump run needs a positive frequency and at least 2 cycles a level, not "
                         f"{fin_hz} Hz and {cycles}")
    lags = cycles if lags is None else int(lags)
    if not 1 <= lags <= cycles:
        raise ValueError(f"the shares can reach at most {cycles} cycles on a run of {cycles} a level")
    errors_s = [float(error) for error in errors_s]
    time = np.asarray(table["time"], dtype=float)
    clock = np.asarray(table["clock"], dtype=float)
    if len(time) < 2 or len(clock) != len(time) or len(table["charge_current"]) != len(time):
        raise ValueError("the pump run's time, clock and charge_current columns differ in length")

    # check that a sampling clock follows every reference edge of the run
    count = cycles * len(errors_s)
    clock_edges(table, fin_hz, start_s, range(1, count + 1), vdd_v)

    # charge per sample, sample n at index n - 1
    charges = sample_charges(table, fin_hz, start_s, count + 1)
    responses = []
    reasons = []
    for level in range(1, len(errors_s)):
        before, after = errors_s[level - 1], errors_s[level]
        if max(abs(before), abs(after)) > linear_s or before == after:
            continue
        first = cycles * level + 1
        base = charges[first - 1]
        response = (charges[first:first + lags] - base) / (after - before)
        if len(response) < lags:
            reasons.append(f"the step to {after * 1e12:g} ps has fewer than {lags} samples")
            continue
        if not response[-1] < 0:
            reasons.append(f"the step to {after * 1e12:g} ps does not drive the error back "
                           f"({response[-1]:.3g} C/s after {lags} cycles)")
            continue
        responses.append(response)
    if not responses:
        detail = "; ".join(reasons) if reasons else f"no two adjacent levels lie within {linear_s * 1e12:g} ps"
        raise ValueError(f"the pump run at {fin_hz / 1e6:.0f} MHz gives no late-charge shares: {detail}")

    # Take the steps' mean response and normalise its increments by where it ends.
    response = np.mean(responses, axis=0)
    shares = np.diff(np.concatenate(([0.0], response))) / response[-1]
    if shares[0] < -0.05 or np.any(shares[1:] < -0.05):
        raise ValueError(f"the pump run at {fin_hz / 1e6:.0f} MHz gives shares "
                         f"{', '.join(f'{share:.3f}' for share in shares)}, which turn back by more than 0.05")
    spread = max(np.max(np.abs(np.diff(np.concatenate(([0.0], item))) / item[-1] - shares)) for item in responses)
    if spread > 0.15:
        raise ValueError(f"the steps near lock at {fin_hz / 1e6:.0f} MHz disagree on the shares by up to "
                         f"{spread:.3f}, so the pump is not linear there")
    return shares


def level_charges(table, fin_hz, start_s, errors_s, cycles):
    """Charge per sample at the end of each level of a pump run, where its late charge has arrived."""
    charges = sample_charges(table, fin_hz, start_s, cycles * len(errors_s) + 1)
    return np.array([charges[cycles * (level + 1)] for level in range(len(errors_s))])


def interpolate_shares(rows, vctl_v):
    """Shares at vctl_v, linear between the two rows of (vctl_v, shares) around it, held at the ends."""
    rows = sorted(((float(v), _shares_vector(s)) for v, s in rows), key=lambda row: row[0])
    if not rows:
        raise ValueError("no late-charge shares to interpolate")
    length = max(len(shares) for _, shares in rows)
    padded = [(v, np.pad(shares, (0, length - len(shares)))) for v, shares in rows]
    voltages = [v for v, _ in padded]
    if vctl_v <= voltages[0]:
        return padded[0][1]
    if vctl_v >= voltages[-1]:
        return padded[-1][1]
    upper = int(np.searchsorted(voltages, vctl_v))
    weight = (vctl_v - voltages[upper - 1]) / (voltages[upper] - voltages[upper - 1])
    return (1 - weight) * padded[upper - 1][1] + weight * padded[upper][1]


def characteristic_roots(gain, shares):
    """Roots of z - 1 + a G(z) with G(z) = sum of g_k z^-k, gain a and shares g_0, g_1, ..."""
    gain = _gain(gain)
    shares = _shares_vector(shares)
    polynomial = np.concatenate(([1.0, -1.0 + gain * shares[0]], gain * shares[1:]))
    return np.roots(polynomial)


def decay_ratio(gain, shares):
    """Magnitude of the dominant root of z - 1 + a G(z), the error's ratio from one cycle to the next near lock."""
    return float(np.max(np.abs(characteristic_roots(gain, shares))))


def response(gain, shares, theta):
    """Magnitude of a G(z) / (z - 1 + a G(z)) at z = exp(j theta)."""
    shares = _shares_vector(shares)
    z = np.exp(1j * np.asarray(theta, dtype=float))
    delayed = sum(share * z ** -lag for lag, share in enumerate(shares))
    return np.abs(gain * delayed / (z - 1 + gain * delayed))


def bandwidth_hz(gain, shares, fin_hz, points=4001):
    """-3 dB frequency of a G(z) / (z - 1 + a G(z)) sampled at fin_hz.

    gain is the loop gain a and shares the late-charge shares g_k. Where the response stays above
    -3 dB up to fin_hz / 2, that is returned. Raises ValueError on an unstable loop."""
    gain = _gain(gain)
    if not fin_hz > 0:
        raise ValueError(f"the sampling frequency must be positive, not {fin_hz}")
    roots = characteristic_roots(gain, shares)
    if np.any(np.abs(roots) >= 1):
        raise ValueError(f"a loop gain of {gain:.4g} with these shares is not stable "
                         f"(largest root {np.max(np.abs(roots)):.4f})")

    # find the first crossing of -3 dB on a grid, then refine it
    target = 1 / math.sqrt(2)
    theta = np.linspace(0, math.pi, points)[1:]
    magnitude = response(gain, shares, theta)
    below = np.nonzero(magnitude < target)[0]
    if len(below) == 0:
        return fin_hz / 2
    index = below[0]
    low = theta[index - 1] if index > 0 else 1e-9
    crossing = brentq(lambda value: response(gain, shares, value) - target, low, theta[index], xtol=1e-13)
    return crossing * fin_hz / (2 * math.pi)


def run_loop(gain, shares, history, cycles):
    """Errors of e[n+1] = e[n] - a sum of g_k e[n-k] for cycles cycles after the given history, oldest first."""
    shares = _shares_vector(shares)
    errors = list(history)
    for _ in range(cycles):
        past = errors[::-1][:len(shares)]
        errors.append(errors[-1] - gain * sum(share * error for share, error in zip(shares, past)))
    return np.array(errors[len(history):])


def settled(errors_s, cycles=10):
    """Mean and largest departure from it of the last cycles."""
    tail = np.asarray(errors_s[-cycles:], dtype=float)
    final = float(np.mean(tail))
    return final, float(np.max(np.abs(tail - final)))


def fit_gain(errors_s, shares, ceiling_s, floor_s=None, cycles=10, least=4):
    """Loop gain a from a closed loop's errors, by running the sampled loop with the shares.

    errors_s are the phase errors of successive cycles from the first one that the loop produced,
    shares the late-charge shares, ceiling_s the error from the settled value below which the pump
    is linear, and floor_s the error above which a cycle is clear of the settled scatter (four
    times the largest departure of the last cycles from their mean by default). A cycle is fitted
    when it lies above the floor and every cycle whose charge still reaches it lies below the
    ceiling. The loop runs from the measured cycles before the first fitted one, and a is the gain
    whose run best matches the fitted cycles. Returns the gain and the first and last fitted cycle.
    Raises ValueError with the reason when fewer than least cycles qualify."""
    shares = _shares_vector(shares)
    errors_s = np.asarray(errors_s, dtype=float)
    if errors_s.ndim != 1 or not np.all(np.isfinite(errors_s)):
        raise ValueError("the phase errors must be a list of finite numbers")
    if len(errors_s) < 2 * cycles:
        raise ValueError(f"{len(errors_s)} phase errors are too few to find the settled value")
    if not ceiling_s > 0:
        raise ValueError(f"the pump's linear span must be positive, not {ceiling_s}")
    final, scatter = settled(errors_s, cycles)
    floor_s = 4 * scatter if floor_s is None else float(floor_s)
    if floor_s >= ceiling_s:
        raise ValueError(f"the settled scatter's floor of {floor_s * 1e12:.3f} ps reaches the pump's linear span "
                         f"of {ceiling_s * 1e12:.3f} ps")
    left = errors_s - final

    # The fit starts once every cycle whose charge still arrives lies below the ceiling, and ends
    # at the last cycle above the floor before the tail.
    lags = len(shares)
    body = len(errors_s) - cycles
    start = None
    for index in range(lags - 1, body):
        if np.all(np.abs(left[index - lags + 1:index + 1]) <= ceiling_s):
            start = index
            break
    if start is None:
        raise ValueError(f"no {lags} cycles in a row lie within the pump's linear span of "
                         f"{ceiling_s * 1e12:.2f} ps of the settled value")
    stop = start
    for index in range(start + 1, body):
        if abs(left[index]) <= floor_s:
            break
        stop = index
    count = stop - start
    if count < least:
        raise ValueError(f"{count} cycles lie between the pump's linear span of {ceiling_s * 1e12:.2f} ps and the "
                         f"settled floor of {floor_s * 1e12:.3f} ps, needs {least}")

    # run the loop from the measured history and match the fitted cycles
    history = left[start - lags + 1:start + 1]
    target = left[start + 1:stop + 1]

    def mismatch(gain):
        return float(np.sum((run_loop(gain, shares, history, count) - target) ** 2))

    grid = np.linspace(0.005, 1.5, 300)
    costs = [mismatch(gain) for gain in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise ValueError(f"the best loop gain lies at the end of the search, {grid[best]:.3f}")
    found = minimize_scalar(mismatch, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                            options={"xatol": 1e-7})
    return float(found.x), start + 1, stop


def linear_span(errors_s, charges_c, sides=(1, -1), tolerance=0.1):
    """Largest error from lock up to which the charge per cycle stays linear, the least over the given sides.

    errors_s are a pump run's levels in rising order and charges_c each level's charge per cycle.
    sides holds 1 for the errors above lock, -1 for those below, or both. The line runs through
    the charge at the level nearest zero with the slope between the levels either side of it, and
    a level is linear while its charge lies within tolerance of that line."""
    errors_s = np.asarray(errors_s, dtype=float)
    charges_c = np.asarray(charges_c, dtype=float)
    if len(errors_s) != len(charges_c) or len(errors_s) < 3 or np.any(np.diff(errors_s) <= 0):
        raise ValueError("the pump levels must rise and carry one charge each, at least three of them")
    if not sides or any(side not in (1, -1) for side in sides):
        raise ValueError(f"the sides of lock must be 1, -1 or both, not {sides!r}")
    centre = int(np.argmin(np.abs(errors_s)))
    if centre in (0, len(errors_s) - 1):
        raise ValueError("the pump levels do not reach both sides of lock")
    slope = (charges_c[centre + 1] - charges_c[centre - 1]) / (errors_s[centre + 1] - errors_s[centre - 1])
    if not slope < 0:
        raise ValueError(f"the pump does not drive the error back near lock ({slope:.4g} C/s)")
    line = charges_c[centre] + slope * (errors_s - errors_s[centre])
    spans = []
    for side in sides:
        levels = range(centre + 1, len(errors_s)) if side > 0 else range(centre - 1, -1, -1)
        span = 0.0
        for index in levels:
            if abs(charges_c[index] - line[index]) > tolerance * abs(line[index] - charges_c[centre]):
                break
            span = abs(errors_s[index])
        spans.append(span)
    if min(spans) == 0:
        raise ValueError("the pump is not linear even at the levels next to lock")
    return min(spans)


def sides_of_lock(errors_s, cycles=10):
    """Sides of the settled value, 1 above and -1 below, on which a closed loop's errors lie before its tail."""
    errors_s = np.asarray(errors_s, dtype=float)
    final, scatter = settled(errors_s, cycles)
    left = errors_s[:-cycles] - final
    left = left[np.abs(left) > 4 * scatter]
    sides = tuple(side for side in (1, -1) if np.any(np.sign(left) == side))
    if not sides:
        raise ValueError("the loop's errors never leave the settled scatter")
    return sides
