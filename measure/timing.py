# ------------------------------------------------------------------------------
# timing.py  threshold crossings and latch hold margin
# ------------------------------------------------------------------------------

import numpy as np

from measure.waveform import MeasureError


def crossings(time, value, level, direction=0):
    """Interpolated times where value crosses level; direction +1 rising, -1 falling, 0 both."""
    above = np.asarray(value) > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    before, after = value[index], value[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_crossings(time, value, level):
    return crossings(time, value, level, +1)


def falling_crossings(time, value, level):
    return crossings(time, value, level, -1)


def hold_margin(time, clock_edges, data, level):
    """Least signed time from the nearest clock edge to a change of any data input.

    A change just ahead of an edge counts as a negative margin, because the
    edge that launched it is then the one it raced.
    """
    clock_edges = np.asarray(clock_edges)
    if clock_edges.size == 0:
        raise MeasureError("no clock edge")
    margins = []
    for signal in data:
        changes = crossings(time, signal, level)
        if changes.size == 0:
            continue
        distance = changes[:, None] - clock_edges[None, :]
        nearest = np.argmin(np.abs(distance), axis=1)
        margins.append(np.min(distance[np.arange(changes.size), nearest]))
    if not margins:
        raise MeasureError("no data input changes")
    return float(min(margins))
