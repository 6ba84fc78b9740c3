#------------------------------------------------------------------------------
# test_etf.py : ETF phase against die temperature
#------------------------------------------------------------------------------
import math

import pytest

from ring_diffuse import etf
from ring_diffuse.etf import TemperatureError

# phase and slope of the T^1.8 law scaled to 40 deg at 125 C
KNOWN = [(-40.0, 17.757, 0.1285), (27.0, 26.775, 0.1382), (125.0, 40.000, 0.1275)]


#------------------------------------------------------------------------------
# known answers
#------------------------------------------------------------------------------
@pytest.mark.parametrize("temperature, phase, _", KNOWN)
def test_phase_at_known_temperatures(temperature, phase, _):
    assert etf.phase_at(temperature) == pytest.approx(phase, abs=0.01)


def test_time_constant_follows_the_power_law():
    # kelvin ratio 398.15 / 300.15 raised to 1.8
    ratio = etf.time_constant(125.0) / etf.time_constant(27.0)
    assert ratio == pytest.approx(1.6629, abs=1e-4)
    assert etf.time_constant(125.0) == pytest.approx(math.tan(math.radians(40.0)) / (2 * math.pi * 80e3))


@pytest.mark.parametrize("temperature, _, slope", KNOWN)
def test_slope_at_known_temperatures(temperature, _, slope):
    assert etf.slope(temperature) == pytest.approx(slope, abs=5e-4)


@pytest.mark.parametrize("temperature", [-40.0, 0.0, 27.0, 85.0, 125.0])
def test_slope_matches_the_law_itself(temperature):
    step = 0.01
    difference = (etf.phase_at(temperature + step) - etf.phase_at(temperature - step)) / (2 * step)
    assert etf.slope(temperature) == pytest.approx(difference, rel=1e-6)


#------------------------------------------------------------------------------
# inverse
#------------------------------------------------------------------------------
@pytest.mark.parametrize("temperature", [-55.0, -40.0, 0.0, 27.0, 85.0, 125.0, 150.0])
def test_temperature_to_phase_to_temperature(temperature):
    assert etf.temperature_at(etf.phase_at(temperature)) == pytest.approx(temperature, abs=1e-9)


@pytest.mark.parametrize("phase", [16.0, 17.757, 22.5, 26.775, 35.0, 40.0, 42.0])
def test_phase_to_temperature_to_phase(phase):
    assert etf.phase_at(etf.temperature_at(phase)) == pytest.approx(phase, abs=1e-9)


def test_inverse_at_known_phases():
    assert etf.temperature_at(17.757053) == pytest.approx(-40.0, abs=0.01)
    assert etf.temperature_at(40.0) == pytest.approx(125.0, abs=1e-9)


#------------------------------------------------------------------------------
# range
#------------------------------------------------------------------------------
@pytest.mark.parametrize("temperature", [-55.01, 150.01, -273.15, float("nan"), float("inf")])
def test_temperature_outside_the_range_is_refused(temperature):
    with pytest.raises(TemperatureError):
        etf.phase_at(temperature)
    with pytest.raises(TemperatureError):
        etf.time_constant(temperature)
    with pytest.raises(TemperatureError):
        etf.slope(temperature)


@pytest.mark.parametrize("temperature", [-55.0, 150.0])
def test_ends_of_the_range_are_kept(temperature):
    assert math.isfinite(etf.phase_at(temperature))


@pytest.mark.parametrize("phase", [etf.phase_at(-55.0) - 0.01, etf.phase_at(150.0) + 0.01,
                                   0.0, -5.0, 90.0, float("nan")])
def test_phase_outside_the_range_is_refused(phase):
    with pytest.raises(TemperatureError):
        etf.temperature_at(phase)
