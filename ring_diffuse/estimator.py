#------------------------------------------------------------------------------
# estimator.py : ETF phase from a conversion record
#------------------------------------------------------------------------------
"""Phase estimator of the ring-diffuse readout.

A record holds the even number of HOLD words taken just before release
(REF0 gain of one period each, SWAP 0 first) and one row a strobe after
release: BIT, WORD and the SWAP sign of the window that WORD closes.
Window 1 runs on REF0 because the state restarts from zero, and window k
runs on the reference that BIT k-1 selected.  Over an even record the
oscillator mismatch cancels, so

    n0 D0(p) + n1 D45(p) = S_N / scale

where S_N is the final state (the residue).  The count scale comes from a
least-squares fit of every window's gain, HOLD words included, against the
reference it ran on and its SWAP sign, so it stays defined when the bits
follow SWAP or when the record holds no REF0 window after the first.

Each capture takes whole counts, and its fraction enters S_N twice with
alternating sign.  A noiseless transient therefore leaves a fixed error in
S_N, and a real final state read from the rings' edge times can stand in for
it while the words still give the scale and the checks.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from ring_diffuse import etf, trim

WORD_MODULUS = 64
HOLD_WRAP = 60               # HOLD words unwrap into -4 to 59
GAIN_TOLERANCE = 10.0        # counts a window may stray from its expected gain
PHASE_GRID = [0.25 * step for step in range(1, 241)]   # 0.25 to 60 deg
CAPTURE_SPAN = 2             # counts a window that capture fractions can move S_N


class RecordError(ValueError):
    """A record that can't give a phase."""


@dataclass
class Record:
    periods: int
    hold: list
    bits: list
    words: list
    swaps: list
    corner: str = None
    netlist: str = None
    seed: str = None


@dataclass
class Estimate:
    phase_deg: float
    ones: int
    zeros: int
    residue: float
    hold_gain: float
    mismatch: float
    worst_gain_error: float


#------------------------------------------------------------------------------
# reading
#------------------------------------------------------------------------------
def parse(text, source="record"):
    periods = None
    hold = None
    rows = []
    named = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        where = f"{source} line {number}"
        if fields[0] in trim.IDENTITY:
            if fields[0] in named:
                raise RecordError(f"{where} repeats the field '{fields[0]}'")
            try:
                if len(fields) != 2:
                    raise ValueError(f"'{raw.strip()}' holds no single value")
                named[fields[0]] = trim.identity(*fields)
            except ValueError as error:
                raise RecordError(f"{where} can't be read: {error}") from None
            continue
        try:
            if fields[0] == "periods":
                if len(fields) != 2:
                    raise ValueError
                periods = int(fields[1])
            elif fields[0] == "hold":
                hold = [int(value) for value in fields[1:]]
            else:
                if len(fields) != 4:
                    raise ValueError
                rows.append(tuple(int(value) for value in fields))
        except ValueError:
            raise RecordError(f"{where} can't be read: '{raw.strip()}'") from None
    if periods is None:
        raise RecordError(f"{source} declares no period count")
    if hold is None:
        raise RecordError(f"{source} holds no HOLD words")
    for index, row in enumerate(rows, 1):
        if row[0] != index:
            raise RecordError(f"{source} strobe {row[0]} stands where strobe {index} belongs")
    return Record(periods, hold,
                  [row[1] for row in rows], [row[2] for row in rows], [row[3] for row in rows], **named)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"record {path} is missing")
    return parse(path.read_text(), str(path))


def format_record(record):
    lines = ["# ring-diffuse conversion record"]
    for key in trim.IDENTITY:
        value = getattr(record, key)
        if value is not None:
            try:
                lines.append(f"{key} {trim.identity(key, value)}")
            except ValueError as error:
                raise RecordError(f"record can't be written: {error}") from None
    lines += [f"periods {record.periods}",
              "hold " + " ".join(str(word) for word in record.hold),
              "# strobe bit word swap"]
    for index, row in enumerate(zip(record.bits, record.words, record.swaps), 1):
        lines.append(f"{index:3d} {row[0]} {row[1]:2d} {row[2]}")
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# checks
#------------------------------------------------------------------------------
def validate(record):
    count = record.periods
    if count <= 0 or count % 2:
        raise RecordError(f"declared period count {count} is not a positive even number")
    for name in ("bits", "words", "swaps"):
        held = len(getattr(record, name))
        if held != count:
            raise RecordError(f"record declares {count} periods but holds {held} {name[:-1]} values")
    if len(record.hold) < 2 or len(record.hold) % 2:
        raise RecordError(f"record holds {len(record.hold)} HOLD words, not a positive even number")
    if any(bit not in (0, 1) for bit in record.bits):
        raise RecordError("a BIT value is neither 0 nor 1")
    if any(not 0 <= word < WORD_MODULUS for word in record.words + record.hold):
        raise RecordError("a WORD value lies outside 0 to 63")
    if record.swaps[0] != 0:
        raise RecordError("the first period has SWAP at 1, so the record does not start at release")
    for index in range(1, count):
        if record.swaps[index] == record.swaps[index - 1]:
            raise RecordError(f"SWAP does not toggle at strobe {index + 1}")


def unwrap(word, bit):
    """State S from WORD, in 1 to 64 when BIT is 1 and -63 to 0 when BIT is 0."""
    if bit:
        return word if word else WORD_MODULUS
    return word - WORD_MODULUS if word else 0


def unwrap_hold(word):
    return word - WORD_MODULUS if word >= HOLD_WRAP else word


#------------------------------------------------------------------------------
# estimate
#------------------------------------------------------------------------------
def _mean(values, default=None):
    values = list(values)
    return sum(values) / len(values) if values else default


def _hold_gains(record, gains, references):
    """HOLD words unwrapped about the record's own REF0 gain of the same SWAP.

    A HOLD word spans more than 64 values over phase and mismatch (about -13
    at 5 deg with 3 sigma mismatch, 61 at 40 deg with 4 sigma), so each is
    unwrapped into the 64 values centred on what the record expects of it.
    Window 1 always runs on REF0 with SWAP 0.  The SWAP 1 centre comes from
    REF0 windows with SWAP 1, else from the mismatch that REF45 windows of
    both signs show, else from the SWAP 0 centre.
    """
    def alike(reference, swap):
        return [gain for gain, window_reference, window_swap in zip(gains, references, record.swaps)
                if window_reference == reference and window_swap == swap]

    centre_even = _mean(alike(0, 0))
    centre_odd = _mean(alike(0, 1))
    if centre_odd is None:
        ones_even, ones_odd = _mean(alike(45, 0)), _mean(alike(45, 1))
        if ones_even is not None and ones_odd is not None:
            centre_odd = centre_even - (ones_even - ones_odd)
        else:
            centre_odd = centre_even

    hold = []
    for index, word in enumerate(record.hold):
        centre = centre_odd if index % 2 else centre_even
        hold.append(word - WORD_MODULUS * round((word - centre) / WORD_MODULUS))
    return hold


def _fit(phase, gains, references, swaps):
    """Least-squares scale and mismatch: gain = scale D_ref(p) + (+-) mismatch."""
    rows = [(etf.gain(phase, reference), 1.0 if swap == 0 else -1.0)
            for reference, swap in zip(references, swaps)]
    saa = sum(a * a for a, _ in rows)
    sab = sum(a * b for a, b in rows)
    sbb = sum(b * b for _, b in rows)
    sag = sum(a * g for (a, _), g in zip(rows, gains))
    sbg = sum(b * g for (_, b), g in zip(rows, gains))
    determinant = saa * sbb - sab * sab
    if abs(determinant) < 1e-9 * max(saa * sbb, 1e-30):
        raise RecordError("the windows can't separate count scale from oscillator mismatch")
    return (sag * sbb - sbg * sab) / determinant, (saa * sbg - sab * sag) / determinant


def _exact_residue(residue, whole, periods):
    try:
        residue = float(residue)
    except (TypeError, ValueError):
        raise RecordError(f"final state '{residue}' is not a number") from None
    if not math.isfinite(residue):
        raise RecordError(f"final state {residue} is not a finite number")
    if abs(residue - whole) >= CAPTURE_SPAN * periods:
        raise RecordError(f"final state {residue:.3f} lies {abs(residue - whole):.1f} counts from the words' "
                          f"{whole}, more than capture can leave over {periods} periods")
    return residue


def estimate(record, residue=None):
    """Phase of a record; residue is a real final state that replaces the words' own."""
    validate(record)

    states = [unwrap(word, bit) for word, bit in zip(record.words, record.bits)]
    gains = [state - previous for state, previous in zip(states, [0] + states[:-1])]
    references = [0] + [45 * bit for bit in record.bits[:-1]]
    ones = sum(1 for reference in references if reference)
    zeros = len(references) - ones
    if ones == 0:
        raise RecordError("record holds no REF45 window, so the phase lies below the readable range")
    if residue is None:
        residue = states[-1]
    else:
        residue = _exact_residue(residue, states[-1], len(states))

    hold = _hold_gains(record, gains, references)
    all_gains = hold + gains
    all_references = [0] * len(hold) + references
    all_swaps = [index % 2 for index in range(len(hold))] + record.swaps

    def excess(phase):
        scale, _ = _fit(phase, all_gains, all_references, all_swaps)
        if scale <= 0:
            return None
        return zeros * etf.d0(phase) + ones * etf.d45(phase) - residue / scale

    # the root nearest the density's own reading
    target = ones / len(references)
    guess = min(PHASE_GRID, key=lambda phase: abs(etf.density(phase) - target))
    roots = []
    for low, high in zip(PHASE_GRID, PHASE_GRID[1:]):
        at_low, at_high = excess(low), excess(high)
        if at_low is None or at_high is None or at_low * at_high > 0:
            continue
        for _ in range(40):
            middle = 0.5 * (low + high)
            at_middle = excess(middle)
            if at_middle is None:
                break
            if at_low * at_middle <= 0:
                high = middle
            else:
                low, at_low = middle, at_middle
        roots.append(0.5 * (low + high))
    if not roots:
        raise RecordError(f"no ETF phase between {PHASE_GRID[0]} and {PHASE_GRID[-1]} deg fits the record")
    phase = min(roots, key=lambda root: abs(root - guess))

    # every window against the reference it ran on
    scale, mismatch = _fit(phase, all_gains, all_references, all_swaps)
    worst = 0.0
    for index, (gain, reference, swap) in enumerate(zip(all_gains, all_references, all_swaps)):
        expected = scale * etf.gain(phase, reference) + (mismatch if swap == 0 else -mismatch)
        if abs(gain - expected) > GAIN_TOLERANCE:
            name = f"HOLD word {index + 1}" if index < len(hold) else f"window {index - len(hold) + 1}"
            raise RecordError(
                f"{name} gained {gain} counts where {expected:.1f} were expected, "
                "so BIT and WORD may belong to different periods")
        worst = max(worst, abs(gain - expected))

    return Estimate(phase, ones, zeros, residue, scale * etf.d0(phase), mismatch, worst)


#------------------------------------------------------------------------------
# command line
#------------------------------------------------------------------------------
def _arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m ring_diffuse.estimator",
        description="ETF phase of a conversion record, and with a trim the die temperature")
    parser.add_argument("record", help="conversion record")
    parser.add_argument("--trim", metavar="FILE", help="single-point trim of the same part")
    parser.add_argument("--take-trim", metavar="CELSIUS", type=float,
                        help="take a trim from a record converted at this temperature")
    parser.add_argument("--write", metavar="FILE", help="trim file that --take-trim writes")
    options = parser.parse_args(argv)
    if options.trim is not None and options.take_trim is not None:
        parser.error("--trim and --take-trim can't be given together")
    if (options.take_trim is None) != (options.write is None):
        parser.error("--take-trim and --write must be given together")
    return options


def main(argv=None):
    try:
        options = _arguments(sys.argv[1:] if argv is None else argv)
    except SystemExit as stop:
        return stop.code

    reading = taken = None
    try:
        record = read(options.record)
        result = estimate(record)
        if options.trim is not None:
            reading = trim.apply(trim.read(options.trim), record, result.phase_deg)
        if options.take_trim is not None:
            taken = trim.take(record, result.phase_deg, options.take_trim)
    except RecordError as error:
        print(f"record refused: {error}", file=sys.stderr)
        return 1
    except trim.TrimError as error:
        print(f"trim refused: {error}", file=sys.stderr)
        return 1
    except etf.TemperatureError as error:
        print(f"temperature refused: {error}", file=sys.stderr)
        return 1

    if taken is not None:
        try:
            Path(options.write).write_text(trim.format_trim(taken))
        except OSError as error:
            print(f"trim not written: {error}", file=sys.stderr)
            return 1

    print(f"phase_deg = {result.phase_deg:.3f}")
    print(f"ones = {result.ones}")
    print(f"residue = {result.residue}")
    print(f"hold_gain = {result.hold_gain:.2f}")
    if reading is not None:
        print(f"phase_trimmed_deg = {reading.phase_deg:.3f}")
        print(f"temperature_c = {reading.temperature_c:.2f}")
    if taken is not None:
        print(f"phase_error_deg = {taken.phase_error_deg:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
