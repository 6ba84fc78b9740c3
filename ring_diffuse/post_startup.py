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
CURRENTS = ("tail", "centre")
COLUMNS = ("time",) + CURRENTS + ("v(vctl)", "v(osca0)", "v(oscb0)")


def averaged_settle(time, value):
    centres, means = measure.window_means(time, value, AVERAGE)
    final = sum(means[-FINAL:]) / FINAL
    return measure.settle_time(centres, means, TOLERANCE, final), final


def analyse(columns, vdd):
    """Settling moments of every quantity, the final centre current and the ring frequencies."""
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise waveform.WaveformError(f"startup record holds no {', '.join(missing)}")
    time = columns["time"]
    settles, finals = {}, {}
    for name in CURRENTS:
        settles[name], finals[name] = averaged_settle(time, columns[name])
        # Both currents flow from the supply into the circuit. A negative one
        # is a reversed sense source, whose settling would still look right.
        if not finals[name] > 0:
            raise ValueError(f"{name} current settles at {finals[name] * 1e6:.3f} uA, out of the circuit")
    settles["vctl"], _ = averaged_settle(time, columns["v(vctl)"])
    frequencies = {}
    for name in ("osca0", "oscb0"):
        settles[name], frequencies[name] = measure.frequency_settle_time(
            time, columns[f"v({name})"], 0.5 * vdd, TOLERANCE)
    return settles, finals["centre"], frequencies


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns = waveform.read(folder / "startup.dat")
        settles, centre, frequencies = analyse(columns, waveform.supply())
    except (waveform.WaveformError, ValueError) as error:
        print(f"startup record refused: {error}", file=sys.stderr)
        return 1
    for name, frequency in frequencies.items():
        print(f"{name}_mhz = {frequency * 1e-6:.3f}")
    print(f"centre_ua = {centre * 1e6:.4f}")
    for name, moment in settles.items():
        print(f"{name}_settle_us = {moment * 1e6:.3f}")
    print(f"settle_us = {max(settles.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
