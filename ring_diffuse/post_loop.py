#------------------------------------------------------------------------------
# post_loop.py : phase error of a loop run
#------------------------------------------------------------------------------
import dataclasses
import os
import re
import sys
from pathlib import Path

from ring_diffuse import estimator, waveform

HOLD_WINDOWS = (3, 4)
FIRST_WINDOW = 5
PERIODS = 16

# banner that signoff writes above each extracted cell in the run's netlist
EXTRACTED = re.compile(r"(?m)^\* (\S+), extracted by ")
SUBCIRCUIT = re.compile(r"(?im)^\.subckt\s+(\S+)")


#------------------------------------------------------------------------------
# part identity
#------------------------------------------------------------------------------
def netlist_kind(path):
    """extracted when any cell of the run's netlist comes from its layout, else schematic."""
    path = Path(path)
    if not path.is_file():
        raise estimator.RecordError(f"netlist {path} is missing")
    text = path.read_text(errors="replace")
    defined = {name.lower() for name in SUBCIRCUIT.findall(text)}
    if not defined:
        raise estimator.RecordError(f"netlist {path} holds no subcircuit")
    extracted = {name.lower() for name in EXTRACTED.findall(text)}
    if extracted - defined:
        raise estimator.RecordError(
            f"netlist {path} names {', '.join(sorted(extracted - defined))} as extracted but defines none")
    return "extracted" if extracted else "schematic"


def identity(environment):
    """Corner, netlist and seed of the run, from what signoff sets for a post script."""
    for name in ("SIGNOFF_CORNER", "SIGNOFF_SEED", "SIGNOFF_NETLIST"):
        if name not in environment:
            raise estimator.RecordError(f"{name} is not set, so the record can't name its part")
    seed = environment["SIGNOFF_SEED"].strip()
    return {"corner": environment["SIGNOFF_CORNER"],
            "netlist": netlist_kind(environment["SIGNOFF_NETLIST"]),
            "seed": seed if seed else "none"}


#------------------------------------------------------------------------------
# record
#------------------------------------------------------------------------------
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        part = identity(os.environ)
        columns = waveform.read(folder / "loop.dat")
        sampler = waveform.Sampler(columns, waveform.supply())
        record = waveform.record(sampler, HOLD_WINDOWS, FIRST_WINDOW, PERIODS)
        record = dataclasses.replace(record, **part)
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
