#------------------------------------------------------------------------------
# demo.py : one conversion on transistors, with its progress
#------------------------------------------------------------------------------
"""make demo: the loop deck at the typical corner, telling how far it is.

signoff runs this module with --run as the command of benches/demo.toml. It
builds the loop deck as signoff would and pauses its transient every 10 us
of simulated time to print how far it is, which goes to progress.txt beside
the run. The outer call starts signoff, prints that file as it grows, and
ends with the phase read.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from ring_diffuse import blocks, estimator, etf, waveform

DECK = Path("benches/loop.sp")
CONFIG = "benches/demo.toml"
OUT = Path("build/demo")
TRANSIENT = "tran 50n 279.5u 0 2n"
STOP = 279.5e-6               # s, the loop deck's transient
PAUSE = 10e-6                 # s of simulated time between reports
PHASE_LINE = re.compile(r"^\.param\s+etf_phase\s*=.*$", re.MULTILINE | re.IGNORECASE)


def window_at(moment):
    """Count window running at a simulated moment, 0 before the first."""
    if moment < waveform.WINDOW_START:
        return 0
    return int((moment - waveform.WINDOW_START) // waveform.PERIOD) + 1


def progress_line(moment, cpu_seconds):
    return (f"simulated {moment * 1e6:6.1f} of {STOP * 1e6:.1f} us, window {window_at(moment):2d}, "
            f"{cpu_seconds / 60:5.1f} CPU min")


def child_cpu(pid):
    """User and system time of a running process, in seconds."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def paused_transient(stop=STOP, pause=PAUSE):
    """The loop deck's transient, halted every pause to print the time reached.

    A stop condition only halts the run at the first time point past it, so
    the time steps are those of the plain transient.
    """
    moments = [pause * index for index in range(1, int(stop / pause + 1e-9) + 1) if pause * index < stop]
    lines = [f"stop when time > {moments[0]:.6g}", TRANSIENT]
    for moment in moments[1:] + [None]:
        lines += ["let reached = time[length(time) - 1]",
                  'echo "progress $&reached"',
                  "delete all"]
        if moment is not None:
            lines.append(f"stop when time > {moment:.6g}")
        lines.append("resume")
    return "\n".join(lines)


def loop_deck(session, phase):
    text = blocks.deck_text(session, DECK)
    if not PHASE_LINE.search(text):
        raise blocks.BlockError(f"{DECK} sets no etf_phase")
    if text.count(TRANSIENT) != 1:
        raise blocks.BlockError(f"{DECK} does not run '{TRANSIENT}' once")
    text = PHASE_LINE.sub(f".param etf_phase = {phase:g}", text, count=1)
    return text.replace(TRANSIENT, paused_transient())


#------------------------------------------------------------------------------
# inside signoff
#------------------------------------------------------------------------------
def run(phase):
    session = blocks.Session()
    folder = session.folder
    (folder / "loop.sp").write_text(loop_deck(session, phase))
    progress = open(folder / "progress.txt", "w", buffering=1)
    progress.write(f"loop deck at {session.name}, ETF at {phase:g} deg\n")

    with open(folder / "loop.log", "w") as log:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "loop.sp"], cwd=folder,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            fields = line.split()
            if len(fields) == 2 and fields[0] == "progress":
                try:
                    cpu = child_cpu(process.pid)
                except (OSError, IndexError, ValueError):
                    cpu = float("nan")
                progress.write(progress_line(float(fields[1]), cpu) + "\n")
        status = process.wait()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = cpu.ru_utime + cpu.ru_stime
    text = (folder / "loop.log").read_text(errors="replace")
    if status != 0 or re.search(r"^\s*error", text, re.MULTILINE | re.IGNORECASE):
        progress.write(f"ngspice failed with exit status {status}, see loop.log\n")
        return 1

    result = subprocess.run([sys.executable, "-m", "ring_diffuse.post_loop"], capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)
    if result.returncode != 0 or "phase_read_deg" not in figures:
        progress.write(result.stderr or "the loop record gave no phase\n")
        return 1
    read = float(figures["phase_read_deg"])
    lines = [f"phase read      {read:8.3f} deg",
             f"ETF phase       {phase:8.3f} deg",
             f"error           {read - phase:+8.3f} deg",
             f"temperature     {etf.temperature_at(read):8.2f} C, untrimmed "
             f"(the ETF's phase stands for {etf.temperature_at(phase):.2f} C)",
             f"ngspice CPU     {cpu_seconds / 60:8.1f} min"]
    progress.write("\n".join(lines) + "\n")
    print(f"phase_read_deg = {read:.3f}")
    print(f"phase_error_deg = {read - phase:.3f}")
    print(f"temperature_c = {etf.temperature_at(read):.2f}")
    print(f"cpu_min = {cpu_seconds / 60:.2f}")
    return 0


#------------------------------------------------------------------------------
# outside
#------------------------------------------------------------------------------
def watch(phase):
    print(f"make demo: converting an ETF phase of {phase:g} deg on transistors at the typical corner.")
    print("signoff extracts the drawn core and starts the loop deck; progress follows every 10 us of simulated time, about a minute apart.",
          flush=True)
    command = ["signoff", "sim", CONFIG, "demo", "--corner", "typical", "--out", str(OUT), "-j", "1",
               "-D", f"phase={phase:g}"]
    with open(Path("build") / "demo.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        shown = 0
        while True:
            finished = process.poll() is not None
            for path in sorted(OUT.glob("spec/demo/*/progress.txt")):
                lines = path.read_text().splitlines()
                for line in lines[shown:]:
                    print(line, flush=True)
                shown = len(lines)
            if finished:
                break
            time.sleep(5)
    if process.returncode != 0:
        print(f"signoff sim failed with exit status {process.returncode}, see build/demo.log")
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", action="store_true", help="run the deck, as signoff's command")
    parser.add_argument("--phase", type=float, default=22.5, help="ETF phase in degrees")
    arguments = parser.parse_args(argv)
    try:
        etf.temperature_at(arguments.phase)
    except etf.TemperatureError as error:
        print(f"demo refused: {error}", file=sys.stderr)
        return 2
    if not arguments.run:
        Path("build").mkdir(exist_ok=True)
        return watch(arguments.phase)
    try:
        return run(arguments.phase)
    except (blocks.BlockError, OSError) as error:
        print(f"demo refused: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    raise SystemExit(main())
