#------------------------------------------------------------------------------
# post_deadzone.py : ring count difference against a small input
#------------------------------------------------------------------------------
import bisect
import os
import sys
from pathlib import Path

from ring_diffuse import counts, waveform

# schedule of benches/deadzone.sp
LEVELS = (7.5e-6, 15e-6, 30e-6, 60e-6)     # V, differential input
FIRST = 1e-6                               # s, first window with SWAP 0
PAIR = 26e-6                               # s, from one level's first window to the next
SECOND = 13e-6                             # s, from the SWAP 0 window to the SWAP 1 window
WINDOW = 12.5e-6
I0 = 2e-6

LEVEL_TOLERANCE = 0.01
MIN_EDGES = 100


class DeadzoneError(RuntimeError):
    """A transient that does not hold the bench's schedule."""


def windows():
    """Level index, level, SWAP and start of every count window."""
    for index, level in enumerate(LEVELS):
        start = FIRST + index * PAIR
        yield index, level, 0, start
        yield index, level, 1, start + SECOND


def sample(time, value, moment):
    return value[min(bisect.bisect_left(time, moment), len(time) - 1)]


def mean(time, value, start, stop):
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right > left:
            area += 0.5 * (value[index - 1] + value[index]) * (right - left)
    return area / (stop - start)


def swap_corrected(counts_a, counts_b):
    """Mean of (A - B) with SWAP 0 and (B - A) with SWAP 1 over a swap pair."""
    return float(counts.swap_signed(counts_a, counts_b, [0, 1]).mean())


def deviation(levels, differences):
    """Proportional line through the levels, its worst deviation and the smallest level's ratio.

    The deviation is taken in percent of the line's count at the smallest
    level, because a count lost near lock costs the loop the same phase
    whatever the level it is lost at.
    """
    slope = sum(x * y for x, y in zip(levels, differences)) / sum(x * x for x in levels)
    if slope <= 0:
        raise DeadzoneError("the rings do not move apart with the input")
    smallest = min(range(len(levels)), key=lambda index: levels[index])
    reference = slope * levels[smallest]
    worst = max(abs(y - slope * x) for x, y in zip(levels, differences))
    return slope, 100.0 * worst / reference, differences[smallest] / reference


def analyse(columns):
    for name in ("time", "suma", "sumb", "v(swap)", "vin", "idiff", "v(vdd)"):
        if name not in columns:
            raise DeadzoneError(f"the transient holds no {name}")
    time = columns["time"]
    vdd = columns["v(vdd)"][0]
    ring_edges = {ring: counts.edges(time, columns[f"sum{ring}"], 1.5 * vdd) for ring in "ab"}

    windowed = {}
    for index, level, swap, start in windows():
        stop = start + WINDOW
        if stop >= time[-1]:
            raise DeadzoneError(f"the transient ends before the window at {start * 1e6:.2f} us")
        middle = start + 0.5 * WINDOW
        if (sample(time, columns["v(swap)"], middle) > 0.5 * vdd) != bool(swap):
            raise DeadzoneError(f"SWAP is not {swap} in the window at {start * 1e6:.2f} us")
        # Ring kickback through the pair's gate-drain capacitance swings the
        # input by tens of microvolts, so the level is checked on its mean.
        applied = mean(time, columns["vin"], start, stop)
        if abs(applied / level - 1.0) > LEVEL_TOLERANCE:
            raise DeadzoneError(f"input of {applied * 1e6:.3f} uV in the window at {start * 1e6:.2f} us,"
                                f" not {level * 1e6:.3f}")
        ring_counts = {}
        for ring in "ab":
            count = counts.window_counts(ring_edges[ring], [start, stop])[0]
            if count < MIN_EDGES:
                raise DeadzoneError(f"ring {ring.upper()} gave {count:.1f} edges in the window at"
                                    f" {start * 1e6:.2f} us")
            ring_counts[ring] = count
        windowed[index, swap] = ring_counts["a"], ring_counts["b"], mean(time, columns["idiff"], start, stop)

    differences, currents = [], []
    for index in range(len(LEVELS)):
        first, second = windowed[index, 0], windowed[index, 1]
        differences.append(swap_corrected([first[0], second[0]], [first[1], second[1]]))
        currents.append(100.0 * swap_corrected([first[2], second[2]], [0.0, 0.0]) / I0)
    slope, error, ratio = deviation(LEVELS, differences)
    return differences, currents, slope, error, ratio


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        differences, currents, slope, error, ratio = analyse(waveform.read(folder / "deadzone.dat"))
    except (waveform.WaveformError, DeadzoneError, ValueError) as failure:
        print(f"deadzone record refused: {failure}", file=sys.stderr)
        return 1
    for number, (difference, current) in enumerate(zip(differences, currents), 1):
        print(f"level{number}_current_pct = {current:.5f}")
        print(f"level{number}_counts = {difference:.5f}")
    print(f"counts_per_uv = {slope * 1e-6:.5f}")
    print(f"deadzone_ratio = {ratio:.4f}")
    print(f"deadzone_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
