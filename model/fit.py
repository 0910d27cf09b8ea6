"""Fit of the phase-domain model to block runs"""

import argparse
import hashlib
import json
import math
import os
import re
import sys

import numpy as np

from dll import check_params, load_params
from sampled import clock_edges, crossings, cumulative_charge, late_shares


class FitError(ValueError):
    """A block run whose tables cannot be fitted."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise FitError(f"cannot read {path}: {problem}") from problem
    if not lines:
        raise FitError(f"{path} is empty")
    names = lines[0].split()
    if len(names) < 2:
        raise FitError(f"{path} has no vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise FitError(f"{path} line {number} has {len(words)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FitError(f"{path} line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise FitError(f"{path} has fewer than two rows")
    columns = np.array(rows).T
    if np.any(np.diff(columns[0]) < 0):
        raise FitError(f"{path}: the scale column does not rise")
    return {name: columns[index] for index, name in enumerate(names)}


def staircase_delays(table, fin_hz, start_s, levels_v, cycles):
    """Line delay at each vctl level of a staircase, None where the line no longer passes the clock.

    Level j starts 0.3 of a period after input cycle cycles*j, and the delay is the mean of the
    falling edge that enters 1.5 periods before the level ends and the rising edge one period before.
    Tap 4's edges are counted from the first level, whose delay must be under a period, so that an
    edge lost while the line starts from rest does not shift the count."""
    time = table["time"]
    tap0, tap4 = table["tap0"], table["tap4"]
    period_s = 1.0 / fin_hz
    edges = {True: (crossings(time, tap0, rising=True), crossings(time, tap4, rising=True)),
             False: (crossings(time, tap0, rising=False), crossings(time, tap4, rising=False))}

    # The line starts from rest with every tap on the same side.
    if tap0[0] * tap4[0] <= 0:
        raise FitError("tap 4 starts on the other side of zero from tap 0, so it is inverted")

    # offset of tap 4's edge count on the first level
    offsets = {}
    for rising, first in ((True, cycles - 1), (False, cycles - 2)):
        inputs, outputs = edges[rising]
        if first >= len(inputs):
            raise FitError("tap 0 has too few edges on the first level")
        later = np.nonzero(outputs > inputs[first])[0]
        if len(later) == 0 or outputs[later[0]] - inputs[first] >= period_s:
            raise FitError("tap 4 does not follow tap 0 within a period on the first level")
        offsets[rising] = later[0] - first

    delays = []
    for level in range(len(levels_v)):
        step_s = start_s + (cycles * (level + 1) + 0.3) * period_s
        begin_s = start_s + (cycles * level + 1.3) * period_s
        pairs = []
        for rising, index, entry_s in (
                (True, cycles * level + cycles - 1, start_s + (cycles * level + cycles - 1) * period_s),
                (False, cycles * level + cycles - 2, start_s + (cycles * level + cycles - 1.5) * period_s)):
            inputs, outputs = edges[rising]
            output = index + offsets[rising]
            if index >= len(inputs) or output >= len(outputs) or outputs[output] >= step_s:
                pairs = None
                break
            if not 0 < inputs[index] - entry_s < period_s / 2:
                raise FitError(f"tap 0 edge {index} lies {inputs[index] - entry_s:.3g} s from its input edge")
            pairs.append(outputs[output] - inputs[index])
        window = (time >= begin_s) & (time < step_s)
        swing0 = np.ptp(tap0[window]) if np.any(window) else 0.0
        swing4 = np.ptp(tap4[window]) if np.any(window) else 0.0
        # Rising and falling delays that disagree by a quarter period mean a lost or extra edge.
        # On the first level that is a broken run, and later it marks a line that has stopped working.
        if pairs is not None and abs(pairs[0] - pairs[1]) > period_s / 4:
            if level == 0:
                raise FitError(f"rising and falling delays differ by {abs(pairs[0] - pairs[1]):.3g} s on the "
                               "first level, so tap 4 is inverted or an edge was missed")
            pairs = None
        if pairs is None or swing0 <= 0 or swing4 < 0.5 * swing0:
            delays.append(None)
        else:
            delays.append(float(np.mean(pairs)))
    return delays


def line_curve(levels_v, delays_s, what):
    """Rising delay table up to the first level where the line fails or stops slowing."""
    vctl, delay = [], []
    for level_v, delay_s in zip(levels_v, delays_s):
        if delay_s is None or (delay and delay_s <= delay[-1]):
            break
        vctl.append(level_v)
        delay.append(delay_s)
    if len(vctl) < 2:
        raise FitError(f"{what}: only {len(vctl)} usable vctl level")
    return vctl, delay


def pump_charges(table, fin_hz, start_s, errors_s, cycles, vdd_v):
    """Charge put on vctl in each reference cycle of each phase error level.

    The sampler sees level j's error at reference edges cycles*j+1 to cycles*j+cycles, and each
    cycle's charge is integrated between the clock's rising edges. Returns one list of charges a level."""
    time = table["time"]
    cumulative = cumulative_charge(time, table["charge_current"])
    levels = []
    for level in range(len(errors_s)):
        try:
            bounds = clock_edges(table, fin_hz, start_s, range(cycles * level + 1, cycles * (level + 1) + 2), vdd_v)
        except ValueError as problem:
            raise FitError(str(problem)) from None
        charge = np.diff(np.interp(bounds, time, cumulative))
        levels.append([float(value) for value in charge])
    return levels


def settled_charge(charges, scale_c, tolerance=0.02, slowest=0.8):
    """Charge per cycle that a level settles to, and the ratio by which its last steps shrink.

    Where the last three cycles close in geometrically, by a ratio of up to 0.8 a cycle, the limit
    is taken. Where the last step is within 2% of scale_c, the run's largest charge, the last cycle
    stands. Any other level has not settled, and the fit stops."""
    if len(charges) < 3:
        raise FitError(f"a level of {len(charges)} cycles is too short to show its settled charge")
    first, second, third = charges[-3:]
    before, after = second - first, third - second
    if before != 0 and 0 < after / before <= slowest:
        ratio = after / before
        return third + after * ratio / (1 - ratio), ratio
    if abs(after) <= tolerance * scale_c:
        return third, None
    ratio = f"by {after / before:.2f} of the step before" if before != 0 else "after a flat cycle"
    raise FitError(f"the charge has not settled: its last cycle moves by {abs(after) / scale_c:.1%} of the "
                   f"largest charge, {ratio}")


def settled_levels(levels, errors_s, what):
    """Settled charge of every level of a pump run, naming the level that has not settled.

    A level's last cycle holds the next level's first tap edge, which moved its charge by up to 5%
    of the largest charge at tt, so each level settles without it."""
    scale_c = max(abs(value) for charges in levels for value in charges[:-1])
    if not scale_c > 0:
        raise FitError(f"{what}: the pump puts no charge on vctl")
    settled = []
    for charges, error in zip(levels, errors_s):
        try:
            settled.append(settled_charge(charges[:-1], scale_c))
        except FitError as problem:
            raise FitError(f"{what}, {error * 1e12:+.1f} ps: {problem}") from None
    return settled, scale_c


def pump_row(run, vdd_v, cap_f):
    """Settled charge against phase error and the late-charge shares of one pump run."""
    what = f"pump at {run['fin_hz'] / 1e6:.0f} MHz, {run['temp_c']:g} C and {run['vctl_v']:.3f} V"
    table = read_table(run["file"])
    levels = pump_charges(table, run["fin_hz"], run["start_s"], run["error_s"], run["cycles"], vdd_v)
    charges = [charge for charge, _ in settled_levels(levels, run["error_s"], what)[0]]
    try:
        shares = late_shares(table, run["fin_hz"], run["start_s"], run["error_s"], run["cycles"], vdd_v)
    except ValueError as problem:
        raise FitError(f"{what}: {problem}") from None

    # report the gain near lock and any level that drives the wrong way
    errors = np.array(run["error_s"])
    small = np.abs(errors) <= 10e-12
    gain = -np.polyfit(errors[small], np.array(charges)[small], 1)[0]
    print(f"fit: {what}: {gain / cap_f * 1e-9:.4f} mV a cycle per ps, from {max(charges) / cap_f * 1e3:.2f} "
          f"up to {-min(charges) / cap_f * 1e3:.2f} mV a cycle down, late-charge shares "
          f"{' '.join(f'{share:.3f}' for share in shares)}", file=sys.stderr)
    reversed_errors = [error for error, charge in zip(run["error_s"], charges)
                       if error > 30e-12 and charge >= 0 or error < -30e-12 and charge <= 0]
    if reversed_errors:
        print(f"fit: {what} drives the wrong way at "
              f"{', '.join(f'{error * 1e12:.0f}' for error in reversed_errors)} ps", file=sys.stderr)
    return {"fin_hz": float(run["fin_hz"]), "temp_c": float(run["temp_c"]), "vctl_v": float(run["vctl_v"]),
            "error_s": [float(error) for error in run["error_s"]], "charge_c": charges,
            "shares": [float(share) for share in shares]}


def read_band_table(path, bands=8):
    """Charges per cycle of every band at each phase error, from the band table of bench/fit.tcl.

    Returns, for each band from 0 up, a list of (error_s, charges) rows."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as problem:
        raise FitError(f"cannot read the band table {path}: {problem}") from problem
    if not lines or lines[0][:2] != ["band", "error_s"] or len(lines[0]) < 5:
        raise FitError(f"{path} does not start with a band, error and at least three charge columns")
    width = len(lines[0])
    table = {}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != width:
            raise FitError(f"{path} line {number} has {len(words)} values for {width} columns")
        try:
            band = int(words[0])
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise FitError(f"{path} line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path} line {number} holds a value that is not finite")
        if not 0 <= band < bands:
            raise FitError(f"{path} line {number} names band {band}, outside 0 to {bands - 1}")
        table.setdefault(band, []).append((values[0], values[1:]))
    missing = [band for band in range(bands) if band not in table]
    if missing:
        raise FitError(f"{path} has no charge for band {', '.join(str(band) for band in missing)}")
    return [table[band] for band in range(bands)]


def band_slopes(table):
    """Settled charge per cycle per second of phase error of each band, positive where the pump corrects.

    Each band needs exactly one negative and one positive error, and the slope is taken between them."""
    slopes = []
    for band, rows in enumerate(table):
        errors = sorted(error for error, _ in rows)
        if len(errors) != 2 or not errors[0] < 0 < errors[1]:
            raise FitError(f"band {band} needs one negative and one positive phase error, not {errors}")
        scale_c = max(abs(value) for _, charges in rows for value in charges)
        try:
            charge = {error: settled_charge(charges, scale_c)[0] for error, charges in rows}
        except FitError as problem:
            raise FitError(f"band {band}: {problem}") from None
        slope = (charge[errors[0]] - charge[errors[1]]) / (errors[1] - errors[0])
        if not slope > 0:
            raise FitError(f"the pump in band {band} does not correct a small error ({slope:.4g} C/s)")
        slopes.append(slope)
    return slopes


def clamp_table(table, step_v=0.02):
    """Clamp current into vctl against vctl on an even grid, and the voltage where it balances."""
    ramp, first = np.unique(table["vctl_v"], return_index=True)
    if np.any(np.diff(table["vctl_v"]) < 0) or len(ramp) < 3:
        raise FitError("the clamp ramp does not rise")
    vctl = np.arange(ramp[0], ramp[-1] + step_v / 2, step_v)
    current = np.interp(vctl, ramp, table["clamp_current"][first])
    sign = np.sign(current)
    balance = np.nonzero((sign[:-1] > 0) & (sign[1:] <= 0))[0]
    if len(balance) != 1:
        raise FitError(f"the clamp current changes sign {len(balance)} times from source to sink")
    index = balance[0]
    target = vctl[index] + current[index] * (vctl[index + 1] - vctl[index]) / (current[index] - current[index + 1])
    return vctl, current, float(target)


def clamp_slews(vctl, current, target_v, loop_cap_f, vdd_v):
    """Slowest clamp slew up and down, taken more than 0.2 V from the target and 0.1 V inside the rails."""
    away = np.abs(vctl - target_v) > 0.2
    inside = (vctl > 0.1) & (vctl < vdd_v - 0.1)
    below = away & inside & (vctl < target_v)
    above = away & inside & (vctl > target_v)
    if not np.any(below) or not np.any(above):
        raise FitError("the clamp sweep does not reach both sides of its target")
    up = float(np.min(current[below]) / loop_cap_f)
    down = float(-np.max(current[above]) / loop_cap_f)
    if up <= 0 or down <= 0:
        raise FitError("the clamp does not drive vctl towards its target from both sides")
    return up, down


def monitor_thresholds(table, reads_s, vdd_v, spread_v=0.015):
    """vctl at which at_lo and at_hi change, from a rising staircase read at the given times.

    Near its threshold a comparator may decide either way, so the threshold is the middle of the
    span where the readings mix, and that span must stay within spread_v."""
    vctl = np.interp(reads_s, table["time"], table["vctl_v"])
    if np.any(np.diff(vctl) <= 0):
        raise FitError("the monitor staircase does not rise")
    thresholds = {}
    for name, flagged_below in (("at_lo_v", True), ("at_hi_v", False)):
        flags = np.interp(reads_s, table["time"], table[name]) > vdd_v / 2
        flagged, clear = vctl[flags], vctl[~flags]
        if len(flagged) == 0 or len(clear) == 0:
            raise FitError(f"{name[:-2]} does not change over its staircase")
        if flagged_below:
            low, high = clear.min(), flagged.max()
        else:
            low, high = flagged.min(), clear.max()
        if high - low > spread_v or flags[0] != flagged_below:
            raise FitError(f"{name[:-2]} does not change cleanly, it reads both ways from {low:.4f} V to {high:.4f} V")
        thresholds[name] = float((low + high) / 2)
    return thresholds


def subcircuits(text, what):
    """Each subcircuit of a netlist as its lines without comments, continuations or spacing."""
    cells = {}
    name = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise FitError(f"{what}: a .subckt line inside {name} or without a name")
            name = words[1]
            if name in cells:
                raise FitError(f"{what} defines {name} twice")
            cells[name] = []
        if name is None:
            continue
        cells[name].append(".ends" if keyword == ".ends" else " ".join(words))
        if keyword == ".ends":
            name = None
    if name is not None:
        raise FitError(f"{what}: subcircuit {name} has no .ends")
    return cells


def netlist_digest(paths, leave_out=()):
    """Names and SHA-256 of the subcircuits in netlist files, without their comments."""
    cells = {}
    for path in paths:
        try:
            with open(path, encoding="utf-8") as handle:
                text = handle.read()
        except OSError as problem:
            raise FitError(f"cannot read the netlist {path}: {problem}") from problem
        for name, lines in subcircuits(text, path).items():
            if name in cells:
                raise FitError(f"{name} is defined in more than one netlist")
            if name not in leave_out:
                cells[name] = lines
    if not cells:
        raise FitError("the netlists hold no subcircuit")
    digest = hashlib.sha256()
    for name in sorted(cells):
        digest.update(("\n".join(cells[name]) + "\n").encode())
    return {"cells": sorted(cells), "sha256": digest.hexdigest()}


def drawn_digest(root, names):
    """SHA-256 of each drawn cell's layout script and schematic, for cells with a script in layout/."""
    drawn = {}
    for name in sorted(names):
        script = os.path.join(root, "layout", f"{name}.tcl")
        if not os.path.exists(script):
            continue
        digest = hashlib.sha256()
        try:
            with open(script, "rb") as handle:
                digest.update(handle.read())
        except OSError as problem:
            raise FitError(f"cannot read the layout script {script}: {problem}") from problem
        schematic = netlist_digest([os.path.join(root, "analog", f"{name}.spice")])
        digest.update(schematic["sha256"].encode())
        drawn[name] = digest.hexdigest()
    return drawn


def fit(runs, generated):
    """Model parameters from the run list of bench/fit.tcl."""
    temp_c = float(runs["temp_c"])
    vdd_v = float(runs["vdd_v"])

    # netlists the block runs read
    if not runs.get("netlists"):
        raise FitError("the run list names no netlist")
    # A drawn cell is simulated as its extraction, which is not committed, so it is
    # recorded by its layout script and schematic instead.
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    every = netlist_digest(runs["netlists"])["cells"]
    drawn = drawn_digest(root, every)
    netlists = netlist_digest(runs["netlists"], leave_out=drawn)
    netlists["drawn"] = drawn
    print(f"fit: {len(netlists['cells'])} subcircuits, SHA-256 {netlists['sha256'][:12]}", file=sys.stderr)

    # window edges
    window = sorted(runs["window"], key=lambda row: row["temp_c"])
    corner = [row for row in window if row["temp_c"] == temp_c]
    if len(corner) != 1:
        raise FitError("the window has no row at the corner's temperature")
    corner = corner[0]

    # loop capacitance at mid-window at each temperature
    caps = sorted(runs["capacitance"], key=lambda row: row["temp_c"])
    if sorted(row["temp_c"] for row in caps) != [row["temp_c"] for row in window]:
        raise FitError("the loop capacitance needs one row at each temperature of the window")
    if any(not row["cap_f"] > 0 for row in caps):
        raise FitError("the loop capacitance is not positive")
    caps = [{"temp_c": float(row["temp_c"]), "vctl_v": float(row["vctl_v"]), "cap_f": float(row["cap_f"])}
            for row in caps]
    loop_cap_f = next(row["cap_f"] for row in caps if row["temp_c"] == temp_c)
    print("fit: loop capacitance " + ", ".join(f"{row['cap_f'] * 1e12:.3f} pF at {row['temp_c']:g} C and "
                                               f"{row['vctl_v']:.3f} V" for row in caps), file=sys.stderr)

    # line delay tables
    line = []
    for run in runs["line"]:
        table = read_table(run["file"])
        what = f"band {run['band']} at {run['temp_c']:g} C and {run['fin_hz'] / 1e6:.0f} MHz"
        delays = staircase_delays(table, run["fin_hz"], run["start_s"], run["vctl_v"], run["cycles"])
        vctl, delay = line_curve(run["vctl_v"], delays, what)
        line.append({"band": int(run["band"]), "temp_c": float(run["temp_c"]), "fin_hz": float(run["fin_hz"]),
                     "vctl_v": vctl, "delay_s": delay})
        print(f"fit: line {what}: {delay[0] * 1e12:.1f} ps at {vctl[0]:.3f} V to "
              f"{delay[-1] * 1e12:.1f} ps at {vctl[-1]:.3f} V ({len(vctl)} of {len(run['vctl_v'])} levels)",
              file=sys.stderr)

    # pump charge tables and late-charge shares
    pump = []
    cap_at = {row["temp_c"]: row["cap_f"] for row in caps}
    for run in runs["pump"]:
        if run["temp_c"] not in cap_at:
            raise FitError(f"the pump run at {run['temp_c']:g} C has no loop capacitance at its temperature")
        pump.append(pump_row(run, vdd_v, cap_at[run["temp_c"]]))

    # pump gain of every band against band 0
    if "pump_band" not in runs:
        raise FitError("the run list has no pump band table")
    slopes = band_slopes(read_band_table(runs["pump_band"]["file"]))
    band_scale = [slope / slopes[0] for slope in slopes]
    print(f"fit: pump gain at {runs['pump_band']['fin_hz'] / 1e6:.0f} MHz and {runs['pump_band']['vctl_v']:.3f} V, "
          f"band 0 {slopes[0] / loop_cap_f * 1e-9:.4f} mV a cycle per ps, band scale "
          f"{' '.join(f'{scale:.3f}' for scale in band_scale)}", file=sys.stderr)

    # clamp
    vctl, current, target_v = clamp_table(read_table(runs["clamp"]["file"]))
    up, down = clamp_slews(vctl, current, target_v, loop_cap_f, vdd_v)
    near = np.abs(vctl - target_v) <= 0.05
    conductance = -np.polyfit(vctl[near], current[near], 1)[0] if np.count_nonzero(near) >= 2 else math.nan
    print(f"fit: clamp settles at {target_v:.4f} V, slews at least {up * 1e-6:.2f} V/us up and "
          f"{down * 1e-6:.2f} V/us down from 0.2 V away, time constant {loop_cap_f / conductance * 1e9:.1f} ns "
          f"near the target", file=sys.stderr)

    # window monitor
    monitor = monitor_thresholds(read_table(runs["monitor"]["file"]), runs["monitor"]["reads_s"], vdd_v)
    print(f"fit: at_lo rises at {monitor['at_lo_v']:.4f} V ({(monitor['at_lo_v'] - corner['vlo_v']) * 1e3:+.1f} mV "
          f"from vlo), at_hi at {monitor['at_hi_v']:.4f} V ({(monitor['at_hi_v'] - corner['vhi_v']) * 1e3:+.1f} mV "
          f"from vhi)", file=sys.stderr)

    # short flop skew
    skew = sorted(runs["skew"], key=lambda row: row["temp_c"])
    corner_skew = [row for row in skew if row["temp_c"] == temp_c]
    if len(corner_skew) != 1:
        raise FitError("the skew has no row at the corner's temperature")

    params = {
        "generated": generated,
        "corner": runs["corner"],
        "netlists": netlists,
        "vdd_v": vdd_v,
        "temp_c": temp_c,
        "vlo_v": corner["vlo_v"],
        "vhi_v": corner["vhi_v"],
        "vprobe_v": corner["vprobe_v"],
        "window": window,
        "skew_s": corner_skew[0]["skew_s"],
        "skew": skew,
        "loop_cap_f": loop_cap_f,
        "loop_cap": caps,
        "clamp_slew_v_per_s": min(up, down),
        "clamp_slew_up_v_per_s": up,
        "clamp_slew_down_v_per_s": down,
        "clamp_target_v": target_v,
        "clamp": {"vctl_v": vctl.tolist(), "current_a": current.tolist()},
        "monitor_lo_v": monitor["at_lo_v"],
        "monitor_hi_v": monitor["at_hi_v"],
        "line": line,
        "pump": pump,
        "pump_band_scale": band_scale,
    }
    check_params(params)
    return params


def main():
    parser = argparse.ArgumentParser(description="Fit the phase-domain model to the block runs.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--runs", help="run list written by bench/fit.tcl")
    source.add_argument("--publish", help="fitted parameter file to copy with a new generated key")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--generated", required=True, help="what made the parameters")
    arguments = parser.parse_args()
    try:
        if arguments.runs:
            with open(arguments.runs, encoding="utf-8") as handle:
                runs = json.load(handle)
            params = fit(runs, arguments.generated)
        else:
            params = load_params(arguments.publish)
            params = {"generated": arguments.generated, **{k: v for k, v in params.items() if k != "generated"}}
    except (OSError, ValueError, KeyError, TypeError) as problem:
        print(f"fit: {problem}", file=sys.stderr)
        return 1
    with open(arguments.out, "w", encoding="utf-8") as handle:
        json.dump(params, handle, indent=1)
        handle.write("\n")
    print(f"fit: wrote {arguments.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
