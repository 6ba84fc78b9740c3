#------------------------------------------------------------------------------
# openloop.py : open-loop count gain, transistors against the model
#------------------------------------------------------------------------------
import sys
from pathlib import Path

from ring_diffuse import blocks, counts, estimator, model, post_openloop, waveform

DECK = Path("benches/openloop.sp")
PHASE = 40.0             # deg, the ETF phase of the deck


def agreement(model_counts, transistor_counts):
    """Model error in percent of the transistors' count gain."""
    if transistor_counts <= 0:
        raise ValueError(f"the transistors gain {transistor_counts} counts a period, no reference")
    return 100.0 * (model_counts - transistor_counts) / transistor_counts


def main():
    try:
        session = blocks.Session()
        session.run("openloop", blocks.deck_text(session, DECK))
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
