#------------------------------------------------------------------------------
# post_temperature_loop.py : record and exact final state of a temperature run
#------------------------------------------------------------------------------
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from ring_diffuse import counts, estimator, etf, post_loop, post_openloop, waveform

HOLD_WINDOWS = (3, 4)
FIRST_WINDOW = 5
PERIODS = 48
PHASE_TOLERANCE = 1e-3       # deg, the corner's ETF phase against the law


def exact_state(columns, vdd, swaps):
    """Final state of the record from the rings' interpolated tap edges.

    The state adds each window's swap-signed count difference. The logic
    takes whole counts at each capture, so every capture's fraction enters
    the integer state twice with alternating sign. Read from the edges, the
    fractions cancel and the state is exact. The rings' centre mismatch and
    the logic's subtraction of it both alternate with SWAP and sum to zero
    over the even record.
    """
    windows = list(range(FIRST_WINDOW, FIRST_WINDOW + len(swaps)))
    return float(np.sum(post_openloop.gains_from_taps(columns, vdd, windows, swaps)))


def check_phase(phase_deg, temperature_c):
    """The ETF phase of the run must be the law's at the run's temperature."""
    expected = etf.phase_at(temperature_c)
    if abs(phase_deg - expected) > PHASE_TOLERANCE:
        raise estimator.RecordError(
            f"the ETF sits at {phase_deg:.4f} deg, where the law gives {expected:.4f} deg "
            f"at {temperature_c:g} C")
    return expected


def part(environment):
    """The record's part, named by process and supply.

    The three runs are one part at three die temperatures, which is what the
    part measures, so the corner that a trim must match leaves out the
    temperature that signoff's corner name carries.
    """
    named = post_loop.identity(environment)
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_VDD"):
        if not environment.get(name):
            raise estimator.RecordError(f"{name} is not set, so the record can't name its part")
    named["corner"] = f"{environment['SIGNOFF_PROCESS']}_{float(environment['SIGNOFF_VDD']):g}v"
    return named


def measure(folder, vdd, temperature_c, named):
    sampler = waveform.Sampler(waveform.read(folder / "temperature_loop.dat"), vdd)
    record = waveform.record(sampler, HOLD_WINDOWS, FIRST_WINDOW, PERIODS)
    record = dataclasses.replace(record, **named)
    phase = check_phase(sampler.value("phase", sampler.strobe_time(FIRST_WINDOW)), temperature_c)
    exact = exact_state(waveform.read(folder / "temperature_loop_taps.dat"), vdd, record.swaps)
    whole = estimator.estimate(record)
    refined = estimator.estimate(record, residue=exact)
    return record, phase, exact, whole, refined


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temperature_c = float(os.environ["SIGNOFF_TEMP"])
        record, phase, exact, whole, refined = measure(folder, waveform.supply(), temperature_c,
                                                       part(os.environ))
    except KeyError:
        print("temperature record refused: SIGNOFF_TEMP is not set", file=sys.stderr)
        return 1
    except (waveform.WaveformError, estimator.RecordError, counts.CountError, etf.TemperatureError) as error:
        print(f"temperature record refused: {error}", file=sys.stderr)
        return 1
    (folder / "temperature_loop.rec").write_text(estimator.format_record(record))
    (folder / "temperature_loop.residue").write_text(f"{exact:.6f}\n")
    print(f"etf_phase_deg = {phase:.4f}")
    print(f"phase_read_deg = {whole.phase_deg:.4f}")
    print(f"phase_error_deg = {whole.phase_deg - phase:.4f}")
    print(f"phase_exact_deg = {refined.phase_deg:.4f}")
    print(f"phase_exact_error_deg = {refined.phase_deg - phase:.4f}")
    print(f"residue_counts = {whole.residue}")
    print(f"residue_exact_counts = {exact:.4f}")
    print(f"hold_gain_counts = {whole.hold_gain:.2f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
