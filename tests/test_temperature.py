#------------------------------------------------------------------------------
# test_temperature.py : trim, kelvin conversion and temperature command
#------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ring_diffuse import blocks, etf, temperature
from ring_diffuse.estimator import RecordError
from test_model import ideal

# the law's slopes, deg/K
SLOPE_COLD = 0.12848      # -40 C
SLOPE_TRIM = 0.13819      # 27 C
SLOPE_HOT  = 0.12755      # 125 C

TEMPERATURES = (-40.0, 27.0, 125.0)
TRIM_DEG = 0.5


def synthetic(cold_k=2.0, hot_k=-1.0):
    """Estimates whose errors after a 0.5 deg trim are known in kelvin.

    The conversions of each temperature straddle their mean by +-0.4 K at
    -40 C, +-0.1 deg at 27 C and +-0.2 K at 125 C.
    """
    phases = [etf.phase_at(value) for value in TEMPERATURES]
    cold = TRIM_DEG + SLOPE_COLD * (cold_k + np.array([0.4, -0.4]))
    trim = TRIM_DEG + np.array([0.1, -0.1])
    hot = TRIM_DEG + SLOPE_HOT * (hot_k + np.array([0.2, -0.2]))
    estimates = np.array(phases)[:, None] + np.array([cold, trim, hot])
    return temperature.Errors(TEMPERATURES, phases, estimates)


def figures(errors):
    return dict(temperature.summary(errors))


#------------------------------------------------------------------------------
# trim and kelvin
#------------------------------------------------------------------------------
def test_trim_is_the_mean_error_at_27_c():
    errors = synthetic()
    assert errors.trim == pytest.approx(TRIM_DEG, abs=1e-9)
    assert errors.after[1] == pytest.approx([0.1, -0.1], abs=1e-9)


def test_errors_in_kelvin_at_each_temperature_own_slope():
    values = figures(synthetic())
    assert values["temperature_error_m40_k"] == pytest.approx(2.0, abs=2e-3)
    assert values["temperature_error_125_k"] == pytest.approx(-1.0, abs=2e-3)
    assert values["temperature_error_27_k"] == pytest.approx(0.0, abs=1e-9)
    assert values["phase_error_m40_deg"] == pytest.approx(TRIM_DEG + 2.0 * SLOPE_COLD, abs=1e-9)
    assert values["phase_error_125_deg"] == pytest.approx(TRIM_DEG - 1.0 * SLOPE_HOT, abs=1e-9)
    assert values["trim_phase_error_deg"] == pytest.approx(TRIM_DEG, abs=1e-9)


def test_spread_and_rms_in_kelvin():
    values = figures(synthetic())
    assert values["temperature_spread_m40_k"] == pytest.approx(0.4, abs=2e-3)
    assert values["temperature_spread_125_k"] == pytest.approx(0.2, abs=2e-3)
    assert values["temperature_spread_27_k"] == pytest.approx(0.1 / SLOPE_TRIM, abs=2e-3)
    assert values["temperature_rms_m40_k"] == pytest.approx(math.hypot(2.0, 0.4), abs=2e-3)
    assert values["temperature_resolution_k"] == pytest.approx(0.1 / SLOPE_TRIM, abs=2e-3)


def test_errors_before_trim_in_kelvin():
    errors = synthetic()
    assert errors.before_k[0].mean() == pytest.approx(TRIM_DEG / SLOPE_COLD + 2.0, abs=0.01)


def test_trim_needs_27_c():
    phases = [etf.phase_at(-40.0), etf.phase_at(125.0)]
    with pytest.raises(ValueError, match="trim"):
        temperature.Errors((-40.0, 125.0), phases, [[17.8, 17.9], [40.1, 40.2]])


@pytest.mark.parametrize("estimates", [
    [[17.8, 17.9], [26.8, float("nan")], [40.1, 40.2]],      # not a number
    [[17.8], [26.8], [40.1]],                                # one conversion
    [[17.8, 17.9], [26.8, 26.9]],                            # a temperature short
])
def test_garbled_estimates_are_refused(estimates):
    phases = [etf.phase_at(value) for value in TEMPERATURES]
    with pytest.raises(ValueError):
        temperature.Errors(TEMPERATURES, phases, estimates)


#------------------------------------------------------------------------------
# worst
#------------------------------------------------------------------------------
@pytest.mark.parametrize("values, index", [
    ([0.3, -0.8], 1), ([-0.8, 0.3], 0), ([0.8, -0.3], 0), ([-0.3, 0.8], 1),
])
def test_worst_is_the_largest_magnitude(values, index):
    assert temperature.worst(values) == index


@pytest.mark.parametrize("cold, hot, expected", [
    (2.0, -1.0, 2.0), (-1.0, 2.0, 2.0), (-2.0, 1.0, -2.0), (1.0, -2.0, -2.0),
])
def test_worst_error_keeps_its_sign(cold, hot, expected):
    values = figures(synthetic(cold, hot))
    assert values["temperature_error_k"] == pytest.approx(expected, abs=2e-3)


def test_worst_spread_in_both_orders():
    phases = [etf.phase_at(value) for value in TEMPERATURES]
    wide = [0.3, 0.7]
    narrow = [0.45, 0.55]
    first = temperature.Errors(TEMPERATURES, phases, np.array(phases)[:, None] + [wide, narrow, narrow])
    second = temperature.Errors(TEMPERATURES, phases, np.array(phases)[:, None] + [narrow, narrow, wide])
    assert figures(first)["temperature_resolution_k"] == pytest.approx(0.2 / SLOPE_COLD, abs=2e-3)
    assert figures(second)["temperature_resolution_k"] == pytest.approx(0.2 / SLOPE_HOT, abs=2e-3)


def test_worst_of_nothing_is_refused():
    with pytest.raises(ValueError):
        temperature.worst([])
    with pytest.raises(ValueError):
        temperature.worst([0.1, float("nan")])


#------------------------------------------------------------------------------
# table
#------------------------------------------------------------------------------
def test_table_holds_every_conversion(tmp_path):
    path = tmp_path / temperature.TABLE
    temperature.write_table(path, synthetic(), shifts=[0.0, 0.0625])
    lines = path.read_text().splitlines()
    assert lines[0] == ("temperature_c,phase_deg,shift_counts,estimate_deg,error_deg,"
                        "error_k,trimmed_deg,trimmed_k")
    assert len(lines) == 1 + 3 * 2
    fields = [float(value) for value in lines[1].split(",")]
    assert fields[0] == -40.0
    assert fields[1] == pytest.approx(17.757, abs=1e-3)
    assert fields[2] == 0.0
    assert fields[4] == pytest.approx(TRIM_DEG + 2.4 * SLOPE_COLD, abs=1e-4)
    assert fields[6] == pytest.approx(2.4 * SLOPE_COLD, abs=1e-4)
    assert fields[7] == pytest.approx(2.4, abs=2e-3)


#------------------------------------------------------------------------------
# block runs at their own temperatures
#------------------------------------------------------------------------------
@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    for name, value in {"SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_CORNER": "typical",
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    return tmp_path / "run"


def test_temperature_is_set_after_the_header(signoff_environment):
    session = blocks.Session()
    cold, hot = session.at(-40), session.at(125)
    assert session.includes().count(".temp") == 0
    assert cold.includes().splitlines()[-1] == ".temp -40"
    assert cold.includes().index(".temp") > cold.includes().index(str(session.header))
    assert (cold.temp, hot.temp, session.temp) == (-40.0, 125.0, 27.0)
    assert cold.folder.parent == hot.folder.parent == session.folder
    assert cold.folder != hot.folder and cold.folder.is_dir()
    assert cold.name == "typical at -40 C"


def test_each_temperature_runs_its_own_blocks(signoff_environment, monkeypatch, capsys):
    seen = []

    def measure(session):
        seen.append((session.temperature, session.folder))
        return ideal()

    monkeypatch.setattr(blocks, "measure", measure)
    assert temperature.main() == 0
    assert [value for value, _ in seen] == list(temperature.TEMPERATURES)
    assert len({folder for _, folder in seen}) == len(temperature.TEMPERATURES)
    printed = capsys.readouterr().out
    for name in ("temperature_error_k", "temperature_resolution_k", "trim_phase_error_deg",
                 "phase_error_m40_deg", "temperature_error_125_k", "temperature_rms_85_k"):
        assert f"\n{name} = " in "\n" + printed
    lines = (signoff_environment / temperature.TABLE).read_text().splitlines()
    assert len(lines) == 1 + len(temperature.TEMPERATURES) * len(temperature.SHIFTS)


class Ngspice:
    """Stands in for ngspice: prints a log and writes no data file."""

    def __init__(self, log, status=0):
        self.log, self.status = log, status

    def __call__(self, command, cwd, stdout, stderr):
        stdout.write(self.log)
        return type("Result", (), {"returncode": self.status})()


@pytest.mark.parametrize("log, status, message", [
    ("ring_noise_a = 1e-12\nring_noise_b = 1e-12\n", 0, "ring_ac.dat is missing"),
    ("ring_noise_a = 1e-12\nring_noise_b = x\n", 0, "prints ring_noise_b"),
    ("ring_noise_a = 1e-12\n", 0, "does not print ring_noise_b"),
    ("Error: no such model\n", 0, "no such model"),
    ("", 1, "exit status 1"),
])
def test_failed_block_run_fails_the_command(signoff_environment, monkeypatch, capsys, log, status, message):
    monkeypatch.setattr(blocks.subprocess, "run", Ngspice(log, status))
    assert temperature.main() == 1
    error = capsys.readouterr().err
    assert error.startswith("temperature refused:") and message in error
    assert not (signoff_environment / temperature.TABLE).exists()


def test_refused_record_fails_the_command(signoff_environment, monkeypatch, capsys):
    def refuse(record):
        raise RecordError("window gains do not fit their references")

    monkeypatch.setattr(blocks, "measure", lambda session: ideal())
    monkeypatch.setattr(temperature, "estimate", refuse)
    assert temperature.main() == 1
    assert "do not fit" in capsys.readouterr().err


def test_bad_parameters_fail_the_command(signoff_environment, monkeypatch, capsys):
    monkeypatch.setattr(blocks, "measure", lambda session: ideal(gm_us=0.0))
    assert temperature.main() == 1
    assert "temperature refused" in capsys.readouterr().err
