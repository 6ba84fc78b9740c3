#------------------------------------------------------------------------------
# post_openloop.py : count gain per period with HOLD
#------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from ring_diffuse import estimator, waveform

WINDOWS = range(3, 19)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns = waveform.read(folder / "openloop.dat")
        sampler = waveform.Sampler(columns, waveform.supply())
        words = waveform.hold_words(sampler, WINDOWS)
    except (waveform.WaveformError, estimator.RecordError) as error:
        print(f"openloop record refused: {error}", file=sys.stderr)
        return 1
    gains = [estimator.unwrap_hold(word) for word in words]
    (folder / "openloop.words").write_text(" ".join(str(gain) for gain in gains) + "\n")
    even, odd = gains[0::2], gains[1::2]
    print(f"counts_per_period = {sum(gains) / len(gains):.3f}")
    print(f"counts_swap0 = {sum(even) / len(even):.3f}")
    print(f"counts_swap1 = {sum(odd) / len(odd):.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
