"""Model cases of the model bench"""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

from dll import ParameterError, load_params
from loop import operating_points, worst_bandwidth

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL_FIGURES = ("lock_time_us", "lock_time_lowest_pclk_us", "lock_time_highest_pclk_us",
               "loop_lock_time_us", "false_locks", "preset_locks", "drift_cases_held")


def loop_figures(params):
    """Bandwidth and correction over the bands the search picks from 600 to 800 MHz."""
    frequencies_hz = np.linspace(600e6, 800e6, 21)
    points = operating_points(params, frequencies_hz)
    searches = [point for point in points if point["band"] is not None]
    for point in points:
        if point["band"] is None:
            print(f"cases: no band is short enough at {point['fin_hz'] / 1e6:.0f} MHz and "
                  f"{point['search_temp_c']:g} C", file=sys.stderr)
    for search_temp_c in sorted({point["search_temp_c"] for point in searches}):
        for temp_c in sorted({point["temp_c"] for point in searches}):
            pair = [point for point in searches
                    if point["search_temp_c"] == search_temp_c and point["temp_c"] == temp_c]
            unlocked = [point for point in pair if point.get("vctl_v") is None]
            outside = [point for point in pair if point.get("vctl_v") is not None and not point["inside"]]
            if unlocked or outside:
                print(f"cases: searched at {search_temp_c:g} C and run at {temp_c:g} C, {len(unlocked)} of "
                      f"{len(pair)} frequencies have no lock point and {len(outside)} lock outside the window",
                      file=sys.stderr)
    highest, low, high = worst_bandwidth(points)
    print(f"cases: highest bandwidth in band {highest['band']} at {highest['fin_hz'] / 1e6:.0f} MHz, "
          f"searched at {highest['search_temp_c']:g} C and locked at {highest['temp_c']:g} C, "
          f"vctl {highest['vctl_v']:.3f} V, gain {highest['correction']:.3f}, late-charge shares "
          f"{' '.join(f'{share:.3f}' for share in highest['shares'])}", file=sys.stderr)
    return {"bandwidth_mhz": highest["bandwidth_hz"] / 1e6, "correction_min": low, "correction_max": high}


def rtl_figures(params_path):
    """Figures of the RTL cases from the logic harness, or the names it could not give."""
    harness = os.path.join(ROOT, "bench", "logic", "run.py")
    if not os.path.exists(harness):
        print(f"cases: no logic harness at {harness}, so the RTL cases did not run", file=sys.stderr)
        return {}, list(RTL_FIGURES)
    print("cases: running the RTL cases around the fitted model", file=sys.stderr)
    build = os.path.join(os.path.dirname(os.path.abspath(params_path)), "logic")
    result = subprocess.run([sys.executable, harness, "model", "--params", params_path, "--build", build],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    sys.stderr.write(result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in RTL_FIGURES if name not in figures]
    if result.returncode != 0:
        print(f"cases: the logic harness exited with {result.returncode}", file=sys.stderr)
        missing = missing or ["logic harness exit status"]
    return figures, missing


def main():
    parser = argparse.ArgumentParser(description="Run the model bench's cases on a fitted parameter file.")
    parser.add_argument("--params", required=True, help="parameter file written by the fit")
    arguments = parser.parse_args()
    try:
        params = load_params(arguments.params)
    except ParameterError as problem:
        print(f"cases: {problem}", file=sys.stderr)
        return 1

    # An unstable lock point leaves the bandwidth unmeasured, and the RTL cases still run.
    missing = []
    try:
        figures = loop_figures(params)
    except ValueError as problem:
        print(f"cases: no bandwidth, {problem}", file=sys.stderr)
        missing.append("bandwidth_mhz")
    else:
        print(f"bandwidth_mhz = {figures['bandwidth_mhz']:.2f}")
        print(f"correction_min = {figures['correction_min']:.4f}")
        print(f"correction_max = {figures['correction_max']:.4f}")
    sys.stdout.flush()

    rtl, rtl_missing = rtl_figures(arguments.params)
    for name, value in rtl.items():
        print(f"{name} = {value:g}")
    missing += rtl_missing
    if missing:
        print(f"cases: missing {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
