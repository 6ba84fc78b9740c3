#------------------------------------------------------------------------------
# counts.py : fractional ring counts between capture instants
#------------------------------------------------------------------------------
"""Ring counts read from the tap waveforms with sub-count resolution.

Only one tap of a three-stage ring switches at a time, so the sum of its
three taps crosses 1.5 vdd once at every counted edge.  The count at time t
is the number of edges before t plus the elapsed fraction of the interval
that holds t, so a window's count is exact to the interpolation of one edge
interval at each end.
"""

import numpy as np


class CountError(ValueError):
    """Tap waveforms that can't give a count."""


def edges(time, value, level):
    """Interpolated crossings of level in both directions."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise CountError("edges need at least two samples of equal length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise CountError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise CountError("the time axis does not rise")
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def count_at(edge_times, moments):
    """Edges before each moment, with the fraction of the running interval."""
    edge_times = np.asarray(edge_times, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if len(edge_times) < 2:
        raise CountError("fewer than two edges, so no interval to interpolate")
    if np.any(np.diff(edge_times) <= 0):
        raise CountError("edge times are out of order")
    if np.any(moments < edge_times[0]) or np.any(moments >= edge_times[-1]):
        raise CountError("a capture instant lies outside the edges of the record")
    index = np.searchsorted(edge_times, moments, side="right") - 1
    span = edge_times[index + 1] - edge_times[index]
    return index + (moments - edge_times[index]) / span


def window_counts(edge_times, boundaries):
    """Fractional count in each window between successive boundaries."""
    return np.diff(count_at(edge_times, boundaries))


def swap_signed(counts_a, counts_b, swaps):
    """Count difference a window, (A - B) with SWAP at 0 and (B - A) at 1."""
    counts_a = np.asarray(counts_a, dtype=float)
    counts_b = np.asarray(counts_b, dtype=float)
    swaps = np.asarray(swaps)
    if not (counts_a.shape == counts_b.shape == swaps.shape):
        raise CountError("counts and swap signs differ in length")
    if not np.all((swaps == 0) | (swaps == 1)):
        raise CountError("a SWAP sign is neither 0 nor 1")
    return np.where(swaps == 0, 1.0, -1.0) * (counts_a - counts_b)
