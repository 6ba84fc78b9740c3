#------------------------------------------------------------------------------
# resolution.py : phase resolution of the model over the ETF range
#------------------------------------------------------------------------------
import sys

import numpy as np

from ring_diffuse import blocks, counts, model
from ring_diffuse.estimator import RecordError, estimate

PHASES = np.arange(5.0, 40.01, 2.5)             # deg
SHIFTS = np.arange(8) / 16.0                    # counts a window added to both rings
PERIODS = 80                                    # 1 kS/s
PERIODS_2K = 40
SEED = 1

# Each shift moves both rings' advance over a swap pair by an eighth of a
# count, so every corner's sweep passes a ring whose advance over a swap pair
# lies within a sixteenth of a whole count, where capture quantisation is
# coherent.


def sweep(loop, periods):
    """Phase, density and estimate of every conversion of the sweep."""
    phases = np.repeat(PHASES, len(SHIFTS))
    shifts = np.tile(SHIFTS, len(PHASES))
    records = loop.convert(phases, periods, shifts=shifts)
    densities = np.array([sum(record.bits) / record.periods for record in records])
    estimates = np.array([estimate(record).phase_deg for record in records])
    return phases, densities, estimates


def rms(errors):
    errors = np.asarray(errors, dtype=float)
    if not len(errors) or not np.all(np.isfinite(errors)):
        raise ValueError("no finite errors to take an rms of")
    return float(np.sqrt(np.mean(errors ** 2)))


def spread(errors):
    """rms about the mean error, which leaves out a constant phase offset."""
    errors = np.asarray(errors, dtype=float)
    return rms(errors - errors.mean())


def monotonic(phases, densities):
    """1 when the mean density at each phase rises strictly with phase, else 0."""
    phases = np.asarray(phases, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if len(phases) != len(densities) or not len(phases):
        raise ValueError("phases and densities differ in length")
    levels = np.unique(phases)
    if len(levels) < 2:
        raise ValueError("a density trend needs two phases or more")
    means = np.array([densities[phases == level].mean() for level in levels])
    return int(np.all(np.diff(means) > 0))


def write_sweep(path, phases, densities, estimates):
    lines = ["phase_deg,density,estimate_deg,error_deg"]
    for phase, density, value in zip(phases, densities, estimates):
        lines.append(f"{phase:.2f},{density:.4f},{value:.4f},{value - phase:.4f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        session = blocks.Session()
        parameters = blocks.measure(session)
        loop = model.Loop(parameters, noise=True, seed=SEED)
        phases, densities, estimates = sweep(loop, PERIODS)
        write_sweep(session.folder / "resolution_sweep.csv", phases, densities, estimates)
        phases_2k, _, estimates_2k = sweep(loop, PERIODS_2K)
    except (blocks.BlockError, model.ParameterError, counts.CountError, RecordError) as error:
        print(f"resolution refused: {error}", file=sys.stderr)
        return 1

    # Resolution is the spread about the sweep's mean error. The mean is the
    # signal path's constant lag, which the phase error rows bound and a
    # single-point trim removes, and it is printed apart.
    errors = estimates - phases
    print(f"phase_rms_deg = {spread(errors):.4f}")
    print(f"phase_rms_2k_deg = {spread(estimates_2k - phases_2k):.4f}")
    print(f"density_monotonic = {monotonic(phases, densities)}")
    print(f"phase_mean_error_deg = {errors.mean():.4f}")
    print(f"phase_error_rms_deg = {rms(errors):.4f}")
    print(f"model_counts_per_period = {loop.open_loop_counts(40.0):.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
