#------------------------------------------------------------------------------
# test_model.py : loop model against closed forms
#------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from ring_diffuse import etf, model
from ring_diffuse.estimator import estimate
from ring_diffuse.model import Loop, ParameterError, Parameters

CASES = Path(__file__).parent / "cases"
GAIN = 1.89e12           # Hz/A
CENTRE = 3.8437e6        # Hz at 2 uA, 288.28 counts a window
GM = 316e-6
LEVELS = [1.2, 1.6, 2.0, 2.4, 2.8]


def ideal(**changes):
    """Linear rings, no offset, delay, pole, charge or noise."""
    values = {"corner": "ideal", "heater_mw": model.HEATER_POWER_TYPICAL, "gm_us": GM * 1e6,
              "gm_lag_deg": 0.0, "input_nv": 0.0, "current_ua": 2.0, "offset_ua": 0.0,
              "reference_delay_ns": 0.0, "swap_delay_ns": 0.0,
              "ring_a_tau_ns": 0.0, "ring_b_tau_ns": 0.0, "ring_a_noise_pa": 0.0, "ring_b_noise_pa": 0.0,
              "levels_ua": LEVELS}
    for ring in "ab":
        values[f"ring_{ring}_mhz"] = [(CENTRE + GAIN * (level - 2.0) * 1e-6) * 1e-6 for level in LEVELS]
        for edge in model.EDGE_NAMES:
            values[f"charge_{edge}_{ring}_fc"] = 0.0
    values.update(changes)
    return Parameters.from_values(values)


@pytest.fixture
def no_logic_delay(monkeypatch):
    monkeypatch.setattr(model, "SWAP_DELAY", 0.0)
    monkeypatch.setattr(model, "CAPTURE_DELAY", 0.0)


def closed_form(phase, reference=0.0, heater=model.HEATER_POWER_TYPICAL):
    amplitude = model.AMPLITUDE_TYPICAL * heater / model.HEATER_POWER_TYPICAL
    return 2.0 / math.pi * GM * amplitude * etf.gain(phase, reference) * GAIN * 6 * model.PERIOD


def swap_signed(table, previous, reference):
    """Mean swap-signed A - B over a swap pair from a table."""
    even = table[0, previous, reference, 0] - table[1, previous, reference, 0]
    odd = table[0, previous, reference, 1] - table[1, previous, reference, 1]
    return 0.5 * (even - odd), even, odd


#------------------------------------------------------------------------------
# signal path
#------------------------------------------------------------------------------
def test_open_loop_gain_is_the_closed_form(no_logic_delay):
    # G = (2 / pi) Gm A D0(40) Kcco 6 T, about 34.3 counts
    value = Loop(ideal(), noise=False).open_loop_counts(40.0)
    assert value == pytest.approx(closed_form(40.0), rel=1e-4)
    assert 30 < value < 40


def test_gain_follows_heater_power(no_logic_delay):
    half = model.HEATER_POWER_TYPICAL / 2
    value = Loop(ideal(heater_mw=half), noise=False).open_loop_counts(40.0)
    assert value == pytest.approx(closed_form(40.0, heater=half), rel=1e-4)


@pytest.mark.parametrize("phase", [5.0, 20.0, 40.0])
def test_each_reference_demodulates_its_own_gain(no_logic_delay, phase):
    table = Loop(ideal(), noise=False).tables(phase)
    for reference, angle in ((0, 0.0), (1, 45.0)):
        mean, even, odd = swap_signed(table, reference, reference)
        assert mean == pytest.approx(closed_form(phase, angle), rel=1e-3, abs=1e-3)
        # the signal changes sign with SWAP and the rings' own rate does not
        assert even == pytest.approx(-odd, rel=1e-3, abs=1e-3)


def test_transconductor_lag_reads_as_an_earlier_reference(no_logic_delay):
    # A lag of the signal path is a larger ETF phase, or a reference moved
    # earlier by the lag. The pole lags harmonic n by atan(n a), near n times
    # the lag, so the ratio holds to a fraction of a percent.
    lagged = Loop(ideal(gm_lag_deg=2.0), noise=False).tables(40.0)
    plain = Loop(ideal(), noise=False).tables(40.0)
    ratio = swap_signed(lagged, 0, 0)[0] / swap_signed(plain, 0, 0)[0]
    magnitude = 1.0 / math.cos(math.radians(2.0))
    expected = magnitude * etf.gain(40.0, -2.0) / etf.gain(40.0, 0.0)
    assert ratio == pytest.approx(expected, rel=0.005)
    assert ratio > 1.0


#------------------------------------------------------------------------------
# edges
#------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_offset_through_input_pole_is_the_swap_edge_error(no_logic_delay, offset):
    # every window gains 2 X tau Kcco 6 counts, swap-signed
    tau = 4.0
    with_offset = Loop(ideal(offset_ua=offset, ring_a_tau_ns=tau, ring_b_tau_ns=tau), noise=False)
    without = Loop(ideal(ring_a_tau_ns=tau, ring_b_tau_ns=tau), noise=False)
    error = swap_signed(with_offset.tables(20.0), 0, 0)[0] - swap_signed(without.tables(20.0), 0, 0)[0]
    assert error == pytest.approx(2 * offset * 1e-6 * tau * 1e-9 * GAIN * 6, rel=1e-3)


def test_offset_through_swap_delay(no_logic_delay):
    delay = 3.0
    with_offset = Loop(ideal(offset_ua=0.2, swap_delay_ns=delay), noise=False)
    without = Loop(ideal(swap_delay_ns=delay), noise=False)
    error = swap_signed(with_offset.tables(20.0), 0, 0)[0] - swap_signed(without.tables(20.0), 0, 0)[0]
    assert error == pytest.approx(2 * 0.2e-6 * delay * 1e-9 * GAIN * 6, rel=1e-3)


def test_injected_charge_lands_in_its_own_window_and_ring(no_logic_delay):
    loop = Loop(ideal(charge_swap_down_a_fc=2.0), noise=False)
    plain = Loop(ideal(), noise=False)
    difference = loop.tables(20.0) - plain.tables(20.0)
    # SWAP falls as a SWAP 0 window starts
    assert difference[0, 0, 0, 0] == pytest.approx(6 * GAIN * 2e-15, rel=1e-6)
    assert difference[0, 0, 0, 1] == pytest.approx(0.0, abs=1e-9)
    assert np.all(difference[1] == pytest.approx(0.0, abs=1e-9))


#------------------------------------------------------------------------------
# loop and estimator
#------------------------------------------------------------------------------
@pytest.mark.parametrize("phase", [5.0, 22.5, 40.0])
def test_density_follows_the_etf(phase):
    record = Loop(ideal(), noise=False).convert([phase], 2000, starts=[[0.3, 0.6]])[0]
    assert sum(record.bits) / record.periods == pytest.approx(etf.density(phase), abs=0.005)


@pytest.mark.parametrize("phase", [5.0, 40.0])
def test_estimator_reads_the_model(phase):
    records = Loop(ideal(), noise=False).convert([phase] * 4, 80)
    for record in records:
        assert estimate(record).phase_deg == pytest.approx(phase, abs=0.4)


@pytest.mark.parametrize("mismatch", [0.03, -0.03])
def test_ring_mismatch_is_removed_by_the_logic(mismatch):
    # ring A 3 % fast (about 23 counts a window) or 3 % slow
    slow = ideal()
    fast = ideal(ring_a_mhz=[value * (1 + mismatch) for value in slow["ring_a_mhz"]])
    start = [[0.2, 0.7]]
    plain = Loop(slow, noise=False).convert([20.0], 80, starts=start)[0]
    skewed = Loop(fast, noise=False).convert([20.0], 80, starts=start)[0]
    # HOLD words 3 and 4 come after the first pair loaded the mismatch register
    for word, reference in zip(skewed.hold, plain.hold):
        assert abs((word - reference + 32) % 64 - 32) <= 1
    assert estimate(skewed).phase_deg == pytest.approx(20.0, abs=0.4)


def test_noise_is_seeded():
    noisy = ideal(input_nv=30.0, ring_a_noise_pa=5.0, ring_b_noise_pa=5.0)
    first = Loop(noisy, seed=3).convert([20.0], 80, starts=[[0.1, 0.4]])[0]
    again = Loop(noisy, seed=3).convert([20.0], 80, starts=[[0.1, 0.4]])[0]
    other = Loop(noisy, seed=4).convert([20.0], 80, starts=[[0.1, 0.4]])[0]
    assert first == again
    assert first.words != other.words


def test_noise_sigma_is_referred_through_kcco():
    loop = Loop(ideal(input_nv=30.0, ring_a_noise_pa=5.0))
    window = math.sqrt(model.PERIOD / 2)
    assert loop.signal_sigma[0] == pytest.approx(6 * GAIN * GM * 30e-9 * window, rel=1e-6)
    assert loop.ring_sigma[0] == pytest.approx(6 * GAIN * 5e-12 * window, rel=1e-6)
    assert loop.ring_sigma[1] == 0.0


def test_typical_case_gains_near_the_transistors():
    # The transistor open-loop deck gained 34.60 counts a period at typical.
    parameters = model.read_parameters(CASES / "model_typical.par")
    assert Loop(parameters, noise=False).open_loop_counts(40.0) == pytest.approx(34.60, rel=0.05)


#------------------------------------------------------------------------------
# parameter files
#------------------------------------------------------------------------------
def test_parameters_survive_a_round_trip():
    parameters = model.read_parameters(CASES / "model_typical.par")
    again = model.parse_parameters(model.format_parameters(parameters))
    assert again.corner == parameters.corner
    for name, value in parameters.values.items():
        assert again[name] == pytest.approx(value, rel=1e-5)


def test_missing_parameter_file_is_refused(tmp_path):
    with pytest.raises(ParameterError, match="missing"):
        model.read_parameters(tmp_path / "model.par")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("gm_us                   ", "gm_us                   x"),
    lambda text: text.replace("gm_lag_deg", "gm_phase_deg"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("input_nv")),
    lambda text: text.replace("ring_b_mhz              ", "ring_b_mhz              1.0 "),
    lambda text: text + "gm_us 300\n",
    lambda text: text.replace("heater_mw               ", "heater_mw               nan #"),
])
def test_garbled_parameter_file_is_refused(tmp_path, edit):
    path = tmp_path / "model.par"
    path.write_text(edit((CASES / "model_typical.par").read_text()))
    with pytest.raises(ParameterError):
        model.read_parameters(path)
