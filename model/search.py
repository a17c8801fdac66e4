"""The band search of the logic, as a rule on counts: the loop bench presets its band with it."""

import math

REFERENCE_HZ = 31.25e6
TRIAL_CYCLES = 16
TAP_RATIO = 8
BANDS = 8


class SearchError(ValueError):
    pass


def target(n):
    if n not in (24, 32):
        raise SearchError(f"N must be 24 or 32, not {n!r}")
    return TRIAL_CYCLES * n // TAP_RATIO


def ideal_count(frequency_hz, n):
    """Rising tap edges in a trial of 16 reference cycles, at a steady frequency."""
    target(n)
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise SearchError(f"no frequency to count: {frequency_hz!r}")
    return math.floor(frequency_hz * TRIAL_CYCLES / (TAP_RATIO * REFERENCE_HZ))


def pick(count_of_band, n):
    """Band chosen by the search and whether it is within reach of the target.

    count_of_band(band) gives the tap count of a trial at that band with both filter nodes
    at vmid. A binary search, most significant bit first, keeps each bit whose trial count
    is at most the target, and the neighbour above its result is counted too. The nearer
    count wins, the lower band on a tie. The search fails when the chosen count is more
    than N/4 away from the target.
    """
    goal = target(n)
    counted = {}

    def count(band):
        value = count_of_band(band)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise SearchError(f"band {band}: a count must be a whole number of edges, not {value!r}")
        counted[band] = value
        return value

    band = 0
    for bit in (2, 1, 0):
        trial = band | 1 << bit
        if count(trial) <= goal:
            band = trial
    if band in counted:
        if band < BANDS - 1:
            count(band + 1)
    else:
        count(band)
    near = [b for b in (band, band + 1) if b in counted]
    chosen = min(near, key=lambda b: (abs(counted[b] - goal), b))
    return chosen, abs(counted[chosen] - goal) <= n / 4
