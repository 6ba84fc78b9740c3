#------------------------------------------------------------------------------
# temperature.py : temperature error of the model after trim
#------------------------------------------------------------------------------
import sys

import numpy as np

from ring_diffuse import blocks, counts, etf, model, resolution
from ring_diffuse.estimator import RecordError, estimate

TEMPERATURES = (-40.0, 0.0, 27.0, 85.0, 125.0)     # C
TRIM_C       = 27.0
PERIODS      = 80                                  # 1 kS/s
SEED         = 1
TABLE        = "temperature_sweep.csv"

# Conversions that share one ring frequency share their capture bias, so each
# temperature's conversions, the trim point's included, run over the
# resolution command's ring-frequency shifts.
SHIFTS = resolution.SHIFTS


def label(temperature):
    """Temperature as it goes into a figure name (m40, 0, 125)."""
    return f"{temperature:g}".replace("-", "m")


#------------------------------------------------------------------------------
# trim and kelvin
#------------------------------------------------------------------------------
class Errors:
    """Phase errors of every conversion, before and after the trim.

    Rows are temperatures, columns conversions. Each phase error is turned
    into kelvin with the law's slope at its own temperature.
    """

    def __init__(self, temperatures, phases, estimates, trim_c=TRIM_C):
        self.temperatures = [float(value) for value in temperatures]
        self.phases = np.asarray(phases, dtype=float)
        self.estimates = np.atleast_2d(np.asarray(estimates, dtype=float))
        count = len(self.temperatures)
        if self.phases.shape != (count,) or self.estimates.shape[0] != count \
                or self.estimates.shape[1] < 2:
            raise ValueError(f"{count} temperatures need as many phases and rows of two "
                             f"conversions or more")
        if not (np.all(np.isfinite(self.phases)) and np.all(np.isfinite(self.estimates))):
            raise ValueError("a phase or estimate is not a number")
        if len(set(self.temperatures)) != count:
            raise ValueError("a temperature is repeated")
        if trim_c not in self.temperatures:
            raise ValueError(f"no conversions at the trim temperature, {trim_c:g} C")

        self.slopes = np.array([etf.slope(value) for value in self.temperatures])
        self.before = self.estimates - self.phases[:, None]
        self.trim = float(self.before[self.temperatures.index(trim_c)].mean())
        self.after = self.before - self.trim
        self.before_k = self.before / self.slopes[:, None]
        self.after_k = self.after / self.slopes[:, None]

    def mean_k(self):
        return self.after_k.mean(axis=1)

    def spread_k(self):
        return np.array([resolution.spread(row) for row in self.after_k])

    def rms_k(self):
        return np.array([resolution.rms(row) for row in self.after_k])


def worst(values):
    """Index of the value of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if not len(values) or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick the worst of")
    return int(np.argmax(np.abs(values)))


def summary(errors):
    """Figures in print order, name and value."""
    means, spreads, plain = errors.mean_k(), errors.spread_k(), errors.rms_k()
    figures = [
        ("temperature_error_k", means[worst(means)]),
        ("temperature_resolution_k", spreads[worst(spreads)]),
        ("trim_phase_error_deg", errors.trim),
    ]
    for index, temperature in enumerate(errors.temperatures):
        name = label(temperature)
        figures += [
            (f"phase_error_{name}_deg", errors.before[index].mean()),
            (f"temperature_error_{name}_k", means[index]),
            (f"temperature_spread_{name}_k", spreads[index]),
            (f"temperature_rms_{name}_k", plain[index]),
        ]
    return [(name, float(value)) for name, value in figures]


def write_table(path, errors, shifts=SHIFTS):
    shifts = np.broadcast_to(np.asarray(shifts, dtype=float), errors.estimates.shape[1:])
    lines = ["temperature_c,phase_deg,shift_counts,estimate_deg,error_deg,error_k,trimmed_deg,trimmed_k"]
    for row, temperature in enumerate(errors.temperatures):
        for column, shift in enumerate(shifts):
            lines.append(f"{temperature:g},{errors.phases[row]:.4f},{shift:.4f},"
                         f"{errors.estimates[row, column]:.4f},{errors.before[row, column]:.4f},"
                         f"{errors.before_k[row, column]:.4f},{errors.after[row, column]:.4f},"
                         f"{errors.after_k[row, column]:.4f}")
    path.write_text("\n".join(lines) + "\n")


#------------------------------------------------------------------------------
# block runs and conversions
#------------------------------------------------------------------------------
def convert(loop, phase, periods=PERIODS, shifts=SHIFTS):
    """Estimates of one phase, one conversion a ring-frequency shift."""
    records = loop.convert([phase] * len(shifts), periods, shifts=shifts)
    return [estimate(record).phase_deg for record in records]


def sweep(session, temperatures=TEMPERATURES):
    phases, estimates = [], []
    for temperature in temperatures:
        parameters = blocks.measure(session.at(temperature))
        loop = model.Loop(parameters, noise=True, seed=SEED)
        phase = etf.phase_at(temperature)
        phases.append(phase)
        estimates.append(convert(loop, phase))
    return Errors(temperatures, phases, estimates)


def main():
    try:
        session = blocks.Session()
        errors = sweep(session)
        write_table(session.folder / TABLE, errors)
        figures = summary(errors)
    except (blocks.BlockError, model.ParameterError, counts.CountError, RecordError,
            etf.TemperatureError, ValueError) as error:
        print(f"temperature refused: {error}", file=sys.stderr)
        return 1
    # rounded first, so that the trim point prints 0.0000 and not -0.0000
    for name, value in figures:
        print(f"{name} = {round(value, 4) + 0.0:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
