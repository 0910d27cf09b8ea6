"""Loop gain of a closed transistor loop"""

import argparse
import json
import sys

import numpy as np

from fit import FitError, read_table
import sampled


def pump_rows(runs, fin_hz, vdd_v, sides):
    """Shares and linear span on the loop's sides of lock of each pump run at the loop's frequency, by vctl."""
    rows = [run for run in runs if abs(float(run["fin_hz"]) - fin_hz) < 1e3]
    if not rows:
        raise ValueError(f"no pump run at {fin_hz / 1e6:.0f} MHz")
    found = []
    for run in rows:
        table = read_table(run["file"])
        args = (table, float(run["fin_hz"]), float(run["start_s"]), run["error_s"], int(run["cycles"]))
        shares = sampled.late_shares(*args, vdd_v=vdd_v)
        span = sampled.linear_span(run["error_s"], sampled.level_charges(*args), sides)
        print(f"loop_gain: pump at {fin_hz / 1e6:.0f} MHz and {float(run['vctl_v']):.4f} V: shares "
              f"{' '.join(f'{share:.3f}' for share in shares)}, linear to {span * 1e12:.1f} ps", file=sys.stderr)
        found.append((float(run["vctl_v"]), shares, span))
    return found


def main():
    parser = argparse.ArgumentParser(description="Fit the loop gain of a closed loop with the pump's late charge.")
    parser.add_argument("--runs", required=True, help="run list written by bench/loop.tcl")
    arguments = parser.parse_args()
    try:
        with open(arguments.runs, encoding="utf-8") as handle:
            runs = json.load(handle)
        fin_hz = float(runs["fin_hz"])
        lock_v = float(runs["lock_vctl_v"])
        errors = np.array(runs["errors_s"], dtype=float)
        sides = sampled.sides_of_lock(errors)
        rows = pump_rows(runs["pump"], fin_hz, float(runs["vdd_v"]), sides)
        shares = sampled.interpolate_shares([(vctl, shares) for vctl, shares, _ in rows], lock_v)
        ceiling = min(span for _, _, span in rows)
        gain, first, last = sampled.fit_gain(errors, shares, ceiling)
        ratio = sampled.decay_ratio(gain, shares)
    except (OSError, ValueError, KeyError, TypeError, FitError) as problem:
        print(f"loop_gain: {problem}", file=sys.stderr)
        return 1
    print(f"loop_gain: shares at the lock point {lock_v:.4f} V: {' '.join(f'{share:.3f}' for share in shares)}",
          file=sys.stderr)
    for lag, share in enumerate(shares):
        print(f"late_share_{lag} = {share:.4f}")
    print(f"linear_span_ps = {ceiling * 1e12:.2f}")
    print(f"gain_first_cycle = {first}")
    print(f"gain_last_cycle = {last}")
    print(f"loop_gain = {gain:.5f}")
    print(f"decay_ratio = {ratio:.5f}")

    # An unstable gain still has its figures above, and the bandwidth is then missing.
    try:
        print(f"bandwidth_mhz = {sampled.bandwidth_hz(gain, shares, fin_hz) / 1e6:.4f}")
    except ValueError as problem:
        print(f"loop_gain: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
