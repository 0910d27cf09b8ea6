"""Interpolator settings read back as codes"""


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
