#------------------------------------------------------------------------------
# etf.py : demodulated gain of the square-driven first-order ETF
#------------------------------------------------------------------------------
"""Demodulated gains D0(p) and D45(p) of the electrothermal filter.

The heater power is a 50 % square wave and the thermal path is first order,
so the thermopile carries every odd harmonic n with magnitude 1/n of the
heater's times |H(jn w)| and lag atan(n tan p).  A square reference at angle
t lags the heater clock by t + 90 degrees.  Its harmonic n demodulates
harmonic n of the EMF to (-1)^((n-1)/2) / n^2 |H_n| / |H_1| sin(phi_n - n t),
normalised so that the fundamental alone gives sin(p - t).
"""

import functools
import math

HARMONICS = range(1, 16, 2)


@functools.lru_cache(maxsize=4096)
def gain(phase_deg, reference_deg):
    """Demodulated gain for ETF phase and reference angle, in degrees."""
    if not -89.0 < phase_deg < 89.0:
        raise ValueError(f"ETF phase {phase_deg} deg is outside -89 to 89 deg")
    ratio = math.tan(math.radians(phase_deg))
    reference = math.radians(reference_deg)
    total = 0.0
    for n in HARMONICS:
        lag = math.atan(n * ratio)
        magnitude = math.sqrt(1.0 + ratio ** 2) / math.sqrt(1.0 + (n * ratio) ** 2)
        sign = -1.0 if (n // 2) % 2 else 1.0
        total += sign / n ** 2 * magnitude * math.sin(lag - n * reference)
    return total


def d0(phase_deg):
    return gain(phase_deg, 0.0)


def d45(phase_deg):
    return gain(phase_deg, 45.0)


def density(phase_deg):
    """Expected density of ones, with bit 1 selecting REF45."""
    zero, one = d0(phase_deg), d45(phase_deg)
    return zero / (zero - one)


#------------------------------------------------------------------------------
# temperature law
#------------------------------------------------------------------------------
# Silicon's thermal diffusivity falls about as T^-1.8 (Design of a Digital
# Temperature Sensor based on Thermal Diffusivity in a Nanoscale CMOS
# Technology, section 1.1), so the first-order ETF's time constant rises as
# T^1.8. The bench ETF is scaled to 40 deg at 125 C.
KELVIN = 273.15
EXPONENT = 1.8
HEATER_HZ = 80e3
REFERENCE_C = 125.0
REFERENCE_DEG = 40.0
TEMPERATURE_RANGE_C = (-55.0, 150.0)


class TemperatureError(ValueError):
    """A temperature or phase outside the law's range."""


def _check_temperature(temperature_c):
    low, high = TEMPERATURE_RANGE_C
    if not (math.isfinite(temperature_c) and low <= temperature_c <= high):
        raise TemperatureError(f"temperature {temperature_c} C is outside {low:g} to {high:g} C")


def time_constant(temperature_c):
    """Thermal time constant of the bench ETF, in seconds."""
    _check_temperature(temperature_c)
    reference = math.tan(math.radians(REFERENCE_DEG)) / (2.0 * math.pi * HEATER_HZ)
    return reference * ((temperature_c + KELVIN) / (REFERENCE_C + KELVIN)) ** EXPONENT


def phase_at(temperature_c):
    """ETF phase in degrees at a die temperature in C."""
    return math.degrees(math.atan(2.0 * math.pi * HEATER_HZ * time_constant(temperature_c)))


def temperature_at(phase_deg):
    """Die temperature in C that gives an ETF phase, the law's inverse."""
    # The range is checked on the phase and the result held inside it, since
    # the inverse of the end phases lands a rounding error outside.
    low, high = TEMPERATURE_RANGE_C
    if not (math.isfinite(phase_deg) and phase_at(low) <= phase_deg <= phase_at(high)):
        raise TemperatureError(f"ETF phase {phase_deg} deg gives a temperature outside {low:g} to {high:g} C")
    ratio = math.tan(math.radians(phase_deg)) / math.tan(math.radians(REFERENCE_DEG))
    temperature_c = (REFERENCE_C + KELVIN) * ratio ** (1.0 / EXPONENT) - KELVIN
    return min(max(temperature_c, low), high)


def slope(temperature_c):
    """Phase change a kelvin at a temperature, in degrees."""
    ratio = math.tan(math.radians(phase_at(temperature_c)))
    return math.degrees(EXPONENT * ratio / ((temperature_c + KELVIN) * (1.0 + ratio ** 2)))
