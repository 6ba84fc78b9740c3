#------------------------------------------------------------------------------
# temperature_loop.py : circuit's temperature error after a trim at 27 C
#------------------------------------------------------------------------------
"""Reads the three runs of make temperature-loop and trims at 27 C.

Each run folder holds its record, the exact final state read from the ring
edges, and the deck's log. The 27 C record gives the trim, which is written
beside the runs and applied to every record through the estimator's back
end, so the -40 and 125 C errors after trim are the circuit's own drift.
"""

import re
import sys
from pathlib import Path

from ring_diffuse import estimator, etf, trim

RUNS = (("loop_cold", -40.0), ("loop_room", 27.0), ("loop_hot", 125.0))
TRIM_RUN = "loop_room"
CPU = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


def seconds(pattern, text, source):
    found = pattern.findall(text)
    if len(found) != 1:
        raise estimator.RecordError(f"{source} gives {len(found)} times where one was expected")
    return float(found[0])


def read_run(folder, temperature_c):
    if not folder.is_dir():
        raise estimator.RecordError(f"run folder {folder} is missing")
    record = estimator.read(folder / "temperature_loop.rec")
    path = folder / "temperature_loop.residue"
    if not path.is_file():
        raise estimator.RecordError(f"{path} is missing")
    try:
        exact = float(path.read_text().split()[0])
    except (ValueError, IndexError):
        raise estimator.RecordError(f"{path} can't be read") from None
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
    return {"temperature_c": temperature_c,
            "etf_deg": etf.phase_at(temperature_c),
            "record": record,
            "words": estimator.estimate(record),
            "exact": estimator.estimate(record, residue=exact),
            "cpu_min": seconds(CPU, log, folder / "run.log") / 60,
            "wall_min": seconds(ELAPSED, log, folder / "run.log") / 60}


def summarise(runs):
    """Trim from the 27 C run, then each run's error after trim in deg and K."""
    room = runs[TRIM_RUN]
    taken = trim.take(room["record"], room["exact"].phase_deg, room["temperature_c"])
    for run in runs.values():
        reading = trim.apply(taken, run["record"], run["exact"].phase_deg)
        run["error_deg"] = run["exact"].phase_deg - run["etf_deg"]
        run["trimmed_error_deg"] = reading.phase_deg - run["etf_deg"]
        run["trimmed_error_k"] = run["trimmed_error_deg"] / etf.slope(run["temperature_c"])
        run["temperature_read_c"] = reading.temperature_c
    return taken


def table(runs):
    lines = ["temperature_c  etf_deg  words_deg  exact_deg  error_deg  trimmed_deg  trimmed_k  "
             "read_c   cpu_min  wall_min"]
    for name, _ in RUNS:
        run = runs[name]
        lines.append(f"{run['temperature_c']:13.1f}  {run['etf_deg']:7.3f}  {run['words'].phase_deg:9.3f}  "
                     f"{run['exact'].phase_deg:9.3f}  {run['error_deg']:+9.3f}  "
                     f"{run['trimmed_error_deg']:+11.3f}  {run['trimmed_error_k']:+9.2f}  "
                     f"{run['temperature_read_c']:7.2f}  {run['cpu_min']:7.1f}  {run['wall_min']:8.1f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python3 -m ring_diffuse.temperature_loop BUILD_FOLDER", file=sys.stderr)
        return 2
    top = Path(arguments[0])
    try:
        runs = {name: read_run(top / "spec" / "temperature_loop" / name, temperature)
                for name, temperature in RUNS}
        taken = summarise(runs)
    except (estimator.RecordError, trim.TrimError, etf.TemperatureError) as error:
        print(f"temperature loop refused: {error}", file=sys.stderr)
        return 1
    (top / "temperature_loop.trim").write_text(trim.format_trim(taken))
    text = table(runs)
    (top / "temperature_loop.txt").write_text(text)
    print(text, end="")
    worst = max((runs[name] for name, _ in RUNS if name != TRIM_RUN),
                key=lambda run: abs(run["trimmed_error_k"]))
    print(f"trim_phase_error_deg = {taken.phase_error_deg:.4f}")
    print(f"temperature_error_k = {worst['trimmed_error_k']:.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
