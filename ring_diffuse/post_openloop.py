#------------------------------------------------------------------------------
# post_openloop.py : count gain per period with HOLD
#------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from ring_diffuse import counts, estimator, waveform

WINDOWS = range(1, 17)   # from the first window after reset
PAIR_TOLERANCE = 3.0     # counts a HOLD swap pair may differ from the ring edges


def gains_from_taps(columns, vdd, windows, swaps):
    """Fractional swap-signed count difference of each window."""
    time = columns["time"]
    level = 1.5 * vdd
    edges_a = counts.edges(time, columns["suma"], level)
    edges_b = counts.edges(time, columns["sumb"], level)
    bounds = [waveform.WINDOW_START + (window - 1) * waveform.PERIOD
              for window in list(windows) + [windows[-1] + 1]]
    counts_a = counts.window_counts(edges_a, bounds)
    counts_b = counts.window_counts(edges_b, bounds)
    return counts.swap_signed(counts_a, counts_b, swaps)


def pair_errors(words, gains):
    """Word pair sums against the ring edges, where the logic's mismatch
    subtraction, equal in both windows of a pair, cancels."""
    if len(words) != len(gains) or len(words) % 2:
        raise counts.CountError("words and gains must come in whole swap pairs")
    words = np.asarray(words, dtype=float)
    gains = np.asarray(gains, dtype=float)
    return (words[0::2] + words[1::2]) - (gains[0::2] + gains[1::2])


def measure(folder, vdd):
    """Figures of an openloop transient."""
    sampler = waveform.Sampler(waveform.read(folder / "openloop.dat"), vdd)
    rows = [sampler.window(window) for window in WINDOWS]
    if any(bit for bit, _, _ in rows):
        raise estimator.RecordError("BIT is 1 in a HOLD window")
    words = [estimator.unwrap_hold(word) for _, word, _ in rows]
    swaps = [swap for _, _, swap in rows]
    if swaps[0] != 0:
        raise estimator.RecordError(f"window {WINDOWS[0]} runs with SWAP at 1")
    gains = gains_from_taps(waveform.read(folder / "openloop_taps.dat"), vdd, WINDOWS, swaps)
    errors = pair_errors(words, gains)
    (folder / "openloop.words").write_text(" ".join(str(word) for word in words) + "\n")
    return {
        "counts_per_period": float(np.mean(gains)),
        "counts_swap0": float(np.mean(gains[0::2])),
        "counts_swap1": float(np.mean(gains[1::2])),
        "words_per_period": float(np.mean(words)),
        "word_pair_error_counts": float(np.max(np.abs(errors))),
    }


def report(figures):
    """Prints the figures, and returns 1 when the words stray from the ring edges."""
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    worst = figures["word_pair_error_counts"]
    if worst > PAIR_TOLERANCE:
        print(f"openloop words refused: a swap pair of words lies {worst:.2f} counts "
              f"from the ring edges, more than {PAIR_TOLERANCE}", file=sys.stderr)
        return 1
    return 0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder, waveform.supply())
    except (waveform.WaveformError, estimator.RecordError, counts.CountError) as error:
        print(f"openloop record refused: {error}", file=sys.stderr)
        return 1
    return report(figures)


if __name__ == "__main__":
    raise SystemExit(main())
