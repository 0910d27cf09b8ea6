"""Closed-loop error cases for the loop measurement tests"""

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))

# shares of the pump runs at tt (600 MHz) and of the scratch step test at tt (800 MHz)
SHARES_600 = [0.18, 0.61, 0.17, 0.04]
SHARES_800 = [share / 0.97 for share in (0.14, 0.55, 0.21, 0.07)]

# line gain of 1 ps/mV, in s/V
LINE_GAIN = 1e-9


def late_loop(gain, shares, start_s, final_s, cycles, clip_s=math.inf):
    """Errors of e[n+1] = e[n] - a sum of g_k sat(e[n-k]), the pump clipped at clip_s from the final value."""
    left = [start_s - final_s] * len(shares)
    for _ in range(cycles - 1):
        charge = sum(share * max(-clip_s, min(clip_s, value)) for share, value in zip(shares, left[::-1]))
        left.append(left[-1] - gain * charge)
    return [final_s + value for value in left[len(shares) - 1:]]


def scatter(errors_s, size_s=0.01e-12):
    """Add a small deterministic scatter, so the settled tail is not exactly flat."""
    return [error + size_s * math.sin(1.7 * index) for index, error in enumerate(errors_s)]


def write(name, errors_s, vctl_v):
    path = os.path.join(HERE, name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("cycle error_s vctl_v\n")
        for index, (error, vctl) in enumerate(zip(errors_s, vctl_v)):
            handle.write(f"{index} {error:.6e} {vctl:.6f}\n")
    print(f"loop_cases: wrote {path}")


def main():
    # A 600 MHz start above lock whose first crossing comes from the operating point: 59.9 ps,
    # then the loop's own 136.1 ps, with vctl falling from the preset throughout.
    errors = scatter(late_loop(0.107, SHARES_600, 136.1e-12, 2e-12, 119, clip_s=90e-12))
    vctl = [0.75 + (error - 2e-12) / LINE_GAIN for error in errors]
    write("loop_startup.txt", [59.9e-12] + errors, [vctl[0] + 0.002] + vctl)

    # An 800 MHz start below lock that slews at first and turns linear within 15 ps of lock.
    errors = scatter(late_loop(0.15, SHARES_800, -112.9e-12, -3e-12, 140, clip_s=15e-12))
    write("loop_slew.txt", errors, [0.7 + (error + 3e-12) / LINE_GAIN for error in errors])

    # A linear loop whose charge arrives late, decaying by 0.70 a cycle near lock.
    errors = scatter(late_loop(0.187, SHARES_800, -124.9e-12, 3e-12, 140))
    write("loop_delayed.txt", errors, [0.8 + (error - 3e-12) / LINE_GAIN for error in errors])


if __name__ == "__main__":
    main()
