#------------------------------------------------------------------------------
# post_loop.py : phase error of a loop run
#------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from ring_diffuse import estimator, waveform

HOLD_WINDOWS = (3, 4)
FIRST_WINDOW = 5
PERIODS = 16


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns = waveform.read(folder / "loop.dat")
        sampler = waveform.Sampler(columns, waveform.supply())
        record = waveform.record(sampler, HOLD_WINDOWS, FIRST_WINDOW, PERIODS)
        (folder / "loop.rec").write_text(estimator.format_record(record))
        result = estimator.estimate(record)
        phase = sampler.value("phase", sampler.strobe_time(FIRST_WINDOW))
    except (waveform.WaveformError, estimator.RecordError) as error:
        print(f"loop record refused: {error}", file=sys.stderr)
        return 1
    print(f"phase_read_deg = {result.phase_deg:.3f}")
    print(f"phase_error_deg = {result.phase_deg - phase:.3f}")
    print(f"ones = {result.ones}")
    print(f"residue_counts = {result.residue}")
    print(f"hold_gain_counts = {result.hold_gain:.2f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
