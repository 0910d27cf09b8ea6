"""Interpolator codes, driver limits and range guard"""

import sys


def decode_phase(sel_even, sel_odd, weight):
    """Interpolator output as a code, or None for a torn setting.

    The weight counts the unit currents on the odd mux and must be a thermometer code.
    """
    if weight & (weight + 1) or weight > 0xFF:
        return None
    units = bin(weight).count("1")
    even, odd = 2 * sel_even, 2 * sel_odd + 1
    if units == 0:
        return 8 * even
    if units == 8:
        return 8 * odd
    if odd == even + 1:
        return 8 * even + units
    if even == (odd + 1) % 8:
        return 8 * odd + 8 - units
    return None


def toward(code, target):
    """+1 or -1 along the short way round from code to target, upwards on a tie, 0 when there."""
    distance = (target - code) % 64
    if distance == 0:
        return 0
    return 1 if distance <= 32 else -1


def lowest_accepted(accepts, refused, accepted):
    """Lowest integer at which accepts() turns true, by bisection between two known ends.

    accepts(refused) must be false and accepts(accepted) true, or the search cannot start.
    """
    if accepts(refused) or not accepts(accepted):
        raise ValueError(f"no change from refused to accepted between {refused} and {accepted}")
    while accepted - refused > 1:
        middle = (refused + accepted) // 2
        if accepts(middle):
            accepted = middle
        else:
            refused = middle
    return accepted


def highest_accepted(accepts, accepted, refused):
    """Highest integer at which accepts() is still true, by bisection between two known ends.

    accepts(accepted) must be true and accepts(refused) false, or the search cannot start.
    """
    if not accepts(accepted) or accepts(refused):
        raise ValueError(f"no change from accepted to refused between {accepted} and {refused}")
    while refused - accepted > 1:
        middle = (accepted + refused) // 2
        if accepts(middle):
            accepted = middle
        else:
            refused = middle
    return accepted


def range_margins_pct(freq_word, clock_error=0.01, count_error=2):
    """Guard left at 600 and at 800 MHz for one PCLK_FREQ, in % of the range limits.

    The APB clock may lie anywhere that rounds to freq_word and be clock_error off that, and the
    count may be count_error cycles off. The window is freq_word / 8 APB cycles, and the limits
    are 582 and 824 MHz (72.75 and 103 MHz on the logic clock).
    """
    if freq_word < 1:
        raise ValueError(f"PCLK_FREQ {freq_word} gives no window")
    window = max(freq_word // 8, 1)
    count_mhz = count_error * freq_word / (16 * window)
    lowest_mhz = 75 * freq_word / ((freq_word + 0.5) * (1 + clock_error)) - count_mhz
    highest_mhz = 100 * freq_word / ((freq_word - 0.5) * (1 - clock_error)) + count_mhz
    return 100 * (lowest_mhz / 72.75 - 1), 100 * (1 - highest_mhz / 103)


def main(arguments):
    """Print the least guard over a span of PCLK_FREQ values given as two integers."""
    first, last = (int(value) for value in arguments)
    print(f"measure: guard over PCLK_FREQ {first} to {last}", file=sys.stderr)
    least, word = min((min(range_margins_pct(word)), word) for word in range(first, last + 1))
    print(f"least_guard_pct = {least:.3f}")
    print(f"least_guard_freq_word = {word}")
    print(f"least_guard_window_us = {max(word // 8, 1) * 16 / word:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
