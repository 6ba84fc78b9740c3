#------------------------------------------------------------------------------
# offset.py : phase offset of one mismatch sample, model
#------------------------------------------------------------------------------
import sys

import numpy as np

from ring_diffuse import blocks, counts, model
from ring_diffuse.estimator import RecordError, estimate

# The offset is read at one mid-range phase, clear of 22.5 deg where the bits
# follow SWAP. Noise is left out and the rings start from fractions spread
# over the count, so that the mean error over the conversions is the
# sample's offset and not its capture quantisation.
PHASE = 20.0             # deg
PERIODS = 80             # 1 kS/s
CONVERSIONS = 8
CENTRE_UA = 2.0          # rings' centre current that rd_cmfb holds


def starts(count):
    """Ring start fractions spread evenly, ring B on another stride than ring A."""
    index = np.arange(count)
    return np.column_stack(((index + 0.5) / count, ((3 * index) % count + 0.25) / count))


def offset(loop, phase=PHASE, periods=PERIODS, conversions=CONVERSIONS):
    records = loop.convert([phase] * conversions, periods, starts=starts(conversions))
    errors = np.array([estimate(record).phase_deg - phase for record in records])
    return float(errors.mean())


def main():
    try:
        session = blocks.Session()
        parameters = blocks.measure(session, blocks.OFFSET_LEVELS)
        loop = model.Loop(parameters, noise=False)
        value = offset(loop)
    except (blocks.BlockError, model.ParameterError, counts.CountError, RecordError) as error:
        print(f"offset refused: {error}", file=sys.stderr)
        return 1
    print(f"phase_offset_deg = {value:.4f}")
    print(f"pair_offset_na = {1e3 * parameters['offset_ua']:.3f}")
    print(f"centre_ua = {parameters['current_ua']:.4f}")
    print(f"centre_error_pct = {100 * (parameters['current_ua'] - CENTRE_UA) / CENTRE_UA:.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
