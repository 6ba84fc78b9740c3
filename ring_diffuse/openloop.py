#------------------------------------------------------------------------------
# openloop.py : open-loop count gain, transistors against the model
#------------------------------------------------------------------------------
import sys
from pathlib import Path

from ring_diffuse import blocks, counts, estimator, model, post_openloop, waveform

DECK = Path("benches/openloop.sp")
PHASE = 40.0             # deg, the ETF phase of the deck


def subcircuits(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def inline(path, root, cells):
    """Deck lines with its includes in place and $ROOT filled in.

    An include that defines a cell of the netlist is left out, so the cells
    come from $SIGNOFF_NETLIST alone, as they do for a plain deck.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            if len(fields) != 2:
                raise blocks.BlockError(f"{path}: can't read '{line.strip()}'")
            target = Path(fields[1].replace("$ROOT", str(root)))
            if not target.is_file():
                raise blocks.BlockError(f"{path} includes {target}, which is missing")
            if subcircuits(target.read_text()) & cells:
                continue
            lines.extend(inline(target, root, cells))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def transistor_deck(session, root=None, deck=DECK):
    root = Path.cwd() if root is None else Path(root)
    cells = subcircuits(session.netlist.read_text())
    lines = inline(root / deck, root, cells)
    return "\n".join([lines[0], session.includes()] + lines[1:]) + "\n"


def agreement(model_counts, transistor_counts):
    """Model error in percent of the transistors' count gain."""
    if transistor_counts <= 0:
        raise ValueError(f"the transistors gain {transistor_counts} counts a period, no reference")
    return 100.0 * (model_counts - transistor_counts) / transistor_counts


def main():
    try:
        session = blocks.Session()
        session.run("openloop", transistor_deck(session))
        transistor = post_openloop.measure(session.folder, session.vdd)
        status = post_openloop.report(transistor)
        parameters = blocks.measure(session)
        model_counts = model.Loop(parameters, noise=False).open_loop_counts(PHASE)
        error = agreement(model_counts, transistor["counts_per_period"])
    except (blocks.BlockError, model.ParameterError, waveform.WaveformError,
            estimator.RecordError, counts.CountError, ValueError) as error:
        print(f"openloop refused: {error}", file=sys.stderr)
        return 1
    print(f"model_counts_per_period = {model_counts:.3f}")
    print(f"model_error_pct = {error:.3f}")
    return status


if __name__ == "__main__":
    raise SystemExit(main())
