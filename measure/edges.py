# =============================================================================
# edges.py  Threshold crossings and clock-to-output delays
# =============================================================================

import numpy as np

RISE, FALL = 1, -1


class EdgeError(Exception):
    pass


def crossings(times, values, level, direction):
    """Interpolated times at which values cross level in one direction."""
    times = np.asarray(times, dtype=float)
    above = np.asarray(values, dtype=float) - level
    if direction == RISE:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    elif direction == FALL:
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    else:
        raise EdgeError(f"direction {direction} is neither RISE nor FALL")
    fraction = -above[index] / (above[index + 1] - above[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def first_crossing(times, values, level, direction, start, stop):
    """First crossing in [start, stop); an absent one is an error."""
    found = crossings(times, values, level, direction)
    found = found[(found >= start) & (found < stop)]
    if found.size == 0:
        kind = "rising" if direction == RISE else "falling"
        raise EdgeError(f"no {kind} crossing of {level:g} between {start:g} and {stop:g} s")
    return float(found[0])


def worst_delay(delays):
    """Largest delay of a non-empty list; a negative delay is an error."""
    delays = list(delays)
    if not delays:
        raise EdgeError("no delay to compare")
    if min(delays) < 0:
        raise EdgeError(f"negative delay {min(delays):g} s")
    return max(delays)
