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
