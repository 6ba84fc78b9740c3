#------------------------------------------------------------------------------
# post_startup.py : settling after the supply ramp
#------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from ring_diffuse import measure, waveform

TOLERANCE = 0.01
AVERAGE = 0.5e-6        # s, longer than a ring cycle, so kickback ripple averages out
FINAL = 10              # windows that give the final value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns = waveform.read(folder / "startup.dat")
        vdd = waveform.supply()
        time = columns["time"]
        centres, means = measure.window_means(time, columns["tail"], AVERAGE)
        final = sum(means[-FINAL:]) / FINAL
        tail = measure.settle_time(centres, means, TOLERANCE, final)
        settles = {"tail": tail}
        for name in ("osca0", "oscb0"):
            settles[name], frequency = measure.frequency_settle_time(
                time, columns[f"v({name})"], 0.5 * vdd, TOLERANCE)
            print(f"{name}_mhz = {frequency * 1e-6:.3f}")
    except (waveform.WaveformError, ValueError) as error:
        print(f"startup record refused: {error}", file=sys.stderr)
        return 1
    for name, moment in settles.items():
        print(f"{name}_settle_us = {moment * 1e6:.3f}")
    print(f"settle_us = {max(settles.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
