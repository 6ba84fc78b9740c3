#------------------------------------------------------------------------------
# loopsim.py : count-level loop for estimator test records
#------------------------------------------------------------------------------
"""Records with a known phase, made by an integer-count loop.

Each oscillator's phase is kept in counts (both edges), every capture takes
its floor, and the state adds the swap-signed difference of captured counts,
so the quantisation that swapping leaves (DR13) is in every record.
"""

import math

from ring_diffuse import etf
from ring_diffuse.estimator import Record


def make_record(phase, gain=27.0, center=300.37, mismatch=0.0, periods=16,
                hold_windows=4, hold_words=2, start=(0.23, 0.71), removal=True):
    """Record at ETF phase (deg); gain is the REF0 count gain at 40 deg.

    With removal, the ring mismatch is taken from each HOLD swap pair's raw
    differences and subtracted from the windows after it, as rd_control does.
    """
    scale = gain / etf.d0(40.0)
    phase_a, phase_b = start
    captured_a, captured_b = math.floor(phase_a), math.floor(phase_b)
    removed = 0
    raw = []

    def window(reference, swap):
        nonlocal phase_a, phase_b, captured_a, captured_b
        signal = scale * etf.gain(phase, reference)
        sign = 1.0 if swap == 0 else -1.0
        phase_a += center + 0.5 * mismatch + 0.5 * sign * signal
        phase_b += center - 0.5 * mismatch - 0.5 * sign * signal
        count_a, count_b = math.floor(phase_a), math.floor(phase_b)
        difference = (count_a - captured_a) - (count_b - captured_b)
        captured_a, captured_b = count_a, count_b
        raw.append(difference)
        step = difference - removed
        return step if swap == 0 else -step

    hold = []
    for index in range(hold_windows):
        hold.append(window(0, index % 2) % 64)
        if removal and index % 2:
            removed = (raw[-2] + raw[-1]) >> 1
    hold = hold[-hold_words:]

    state, reference = 0, 0
    bits, words, swaps = [], [], []
    for index in range(periods):
        swap = index % 2
        state += window(reference, swap)
        bit = 1 if state > 0 else 0
        bits.append(bit)
        words.append(state % 64)
        swaps.append(swap)
        reference = 45 if bit else 0
    return Record(periods, hold, bits, words, swaps)
