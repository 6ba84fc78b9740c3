#------------------------------------------------------------------------------
# measure.py : settling of currents and oscillator frequencies
#------------------------------------------------------------------------------
def crossings(time, value, level):
    """Rising crossings of level, interpolated."""
    edges = []
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def settle_time(time, value, tolerance, final=None):
    """Last time the value lies outside tolerance (relative) of its final value."""
    if len(time) != len(value) or len(time) < 2:
        raise ValueError("settling needs at least two samples of equal length")
    target = value[-1] if final is None else final
    if target == 0:
        raise ValueError("settling to zero has no relative tolerance")
    last = time[0]
    for moment, sample in zip(time, value):
        if abs(sample / target - 1.0) > tolerance:
            last = moment
    if last >= time[-1]:
        raise ValueError("the value never settles within the record")
    return last


def frequency_settle_time(time, value, level, tolerance, average=8, span=4):
    """Settling of an oscillator's frequency.

    Each point is the mean period over span cycles, which keeps the time step's
    quantisation of single edges out of the figure; the final value is the
    mean over the last average cycles.
    """
    edges = crossings(time, value, level)
    if len(edges) < 2 * max(average, span) + 1:
        raise ValueError(f"only {len(edges)} rising edges, too few to find a final frequency")
    spans = [(edges[index + span] - edges[index]) / span for index in range(len(edges) - span)]
    final = (edges[-1] - edges[-1 - average]) / average
    return settle_time(edges[span:], spans, tolerance, final), 1.0 / final


def window_means(time, value, span):
    """Mean over successive windows of span seconds, by the trapezoid rule."""
    if len(time) != len(value) or len(time) < 2:
        raise ValueError("averaging needs at least two samples of equal length")
    centres, means = [], []
    start, area, index = time[0], 0.0, 1
    while index < len(time):
        area += 0.5 * (value[index] + value[index - 1]) * (time[index] - time[index - 1])
        if time[index] - start >= span:
            centres.append(0.5 * (start + time[index]))
            means.append(area / (time[index] - start))
            start, area = time[index], 0.0
        index += 1
    if len(means) < 2:
        raise ValueError("the record is shorter than two averaging windows")
    return centres, means
