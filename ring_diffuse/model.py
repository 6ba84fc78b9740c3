#------------------------------------------------------------------------------
# model.py : period-by-period model of the phase delta-sigma loop
#------------------------------------------------------------------------------
"""Loop model with its parameters taken from the block decks.

Time runs from the heater clock's rising edge, and theta = 2 pi t / T.  The
heater is on for the first half period, so the thermopile EMF is

    v(theta) = A [ pi / (4 cos p) + sum_n m_n / n sin(n theta - lag_n) ]

with the odd harmonics, magnitudes m_n and lags lag_n of ring_diffuse.etf,
and A = 2 mV P / P_typ, where P is the heater power that the chain deck
reads and P_typ the power that the bench ETF is scaled to.  The
transconductor is Gm_n = Gm_0 / (1 + j n a), with a = tan of its lag at
80 kHz, and its output current is i(t).  The demodulator's Q is the
selected reference XOR SWAP, each edge delayed by its switch delay, and

    I_A = I_c + q (X + i) / 2,    I_B = I_c - q (X + i) / 2,    q = 2 Q - 1

where X is the pair and sink offset.  Each ring's phase is kept in counts,
six a cycle, as a real number:

    dN/dt = 6 f(I),    f(I) = f_0 + K (I - I_0) + c (I - I_0)^2

fitted through the ring deck's points.  At every edge of its input current a
ring loses 6 tau (f(I_after) - f(I_before)) counts to its input pole and
gains 6 K q_e for the charge q_e injected there.  At each capture the logic
takes the whole counts, and the mismatch removal, state, decision and words
follow rd_control.

Noise is an estimate, because the oscillators are silent in a transient.
The input noise density at 80 kHz (thermopile included) and each ring's input
current noise at the 40 kHz swap rate are taken as white over a window, so a
window's count difference gains a Gaussian term of 6 K Gm e_n sqrt(T / 2)
and each ring one of 6 K s_ring sqrt(T / 2), drawn from a seeded generator.
"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ring_diffuse import etf, waveform
from ring_diffuse.estimator import Record

PERIOD = waveform.PERIOD
EDGES_PER_CYCLE = 6
WORD_MODULUS = 64
AMPLITUDE_TYPICAL = 2e-3         # V, EMF fundamental at the typical heater power
HEATER_POWER_TYPICAL = 3.034     # mW, the bench ETF's own scale
WINDOW_START = -PERIOD / 8       # REF45 falling edge
GRID = 4096                      # points a period for the ring integrals

# rd_control_io timing after the REF45 falling edge
# The counters are sampled after the input inverter and a 100 ps bridge.
# SWAP leaves the logic after the inverter, two 100 ps bridges and the
# 300 ps flop delay; the output inverter is in the chain deck's swap delay.
CAPTURE_DELAY = 0.15e-9
SWAP_DELAY = 0.55e-9

# A commutation is named by the input that caused it and the way Q went. The
# switch gates move the same way whichever input it was, so the injected
# charge is taken by the direction of Q.
EDGE_NAMES = ("swap_down", "ref_up", "ref_down", "swap_up")


class ParameterError(ValueError):
    """A parameter file or set that the model can't use."""


#------------------------------------------------------------------------------
# parameters
#------------------------------------------------------------------------------
SCALARS = {
    "heater_mw": "heater power with the switch on",
    "gm_us": "transconductance from the EMF to the ring inputs at 80 kHz",
    "gm_lag_deg": "its lag at 80 kHz",
    "input_nv": "input noise density at 80 kHz, thermopile included",
    "current_ua": "ring centre current I_c",
    "offset_ua": "pair and sink offset X",
    "reference_delay_ns": "reference edge to commutation",
    "swap_delay_ns": "SWAP edge to commutation",
    "ring_a_tau_ns": "ring A input time constant",
    "ring_b_tau_ns": "ring B input time constant",
    "ring_a_noise_pa": "ring A input current noise at 40 kHz",
    "ring_b_noise_pa": "ring B input current noise at 40 kHz",
}
SCALARS.update({f"charge_{edge}_{ring}_fc": f"charge injected into ring {ring.upper()} at {edge}"
                for edge in EDGE_NAMES for ring in "ab"})
LISTS = ("levels_ua", "ring_a_mhz", "ring_b_mhz")     # ring deck input currents and frequencies
NONNEGATIVE = ("heater_mw", "gm_us", "input_nv", "current_ua", "ring_a_tau_ns", "ring_b_tau_ns",
               "ring_a_noise_pa", "ring_b_noise_pa")


@dataclass
class Parameters:
    corner: str
    values: dict = field(default_factory=dict)

    @classmethod
    def from_values(cls, values, source="parameters"):
        values = dict(values)
        corner = str(values.pop("corner", "")).strip()
        if not corner:
            raise ParameterError(f"{source} names no corner")
        unknown = sorted(set(values) - set(SCALARS) - set(LISTS))
        if unknown:
            raise ParameterError(f"{source} holds unknown names: " + ", ".join(unknown))
        missing = [name for name in list(SCALARS) + list(LISTS) if name not in values]
        if missing:
            raise ParameterError(f"{source} lacks " + ", ".join(missing))
        checked = {}
        for name in SCALARS:
            try:
                value = float(values[name])
            except (TypeError, ValueError):
                raise ParameterError(f"{source}: {name} is not a number") from None
            if not math.isfinite(value):
                raise ParameterError(f"{source}: {name} is {value}")
            if name in NONNEGATIVE and value < 0:
                raise ParameterError(f"{source}: {name} is negative")
            checked[name] = value
        for name in LISTS:
            try:
                value = [float(item) for item in values[name]]
            except (TypeError, ValueError):
                raise ParameterError(f"{source}: {name} is not a list of numbers") from None
            if not all(math.isfinite(item) and item > 0 for item in value):
                raise ParameterError(f"{source}: {name} holds a value that is not positive")
            checked[name] = value
        levels = checked["levels_ua"]
        if len(levels) < 3 or any(b <= a for a, b in zip(levels, levels[1:])):
            raise ParameterError(f"{source}: levels_ua needs three or more rising currents")
        for name in ("ring_a_mhz", "ring_b_mhz"):
            if len(checked[name]) != len(levels):
                raise ParameterError(f"{source}: {name} holds {len(checked[name])} values "
                                     f"for {len(levels)} levels")
        if checked["gm_us"] <= 0 or checked["heater_mw"] <= 0:
            raise ParameterError(f"{source}: gm_us and heater_mw must be positive")
        return cls(corner, checked)

    def __getitem__(self, name):
        return self.values[name]


def format_parameters(parameters):
    lines = ["# ring-diffuse model parameters, written by ring_diffuse.blocks",
             f"{'corner':<24}{parameters.corner}"]
    for name in SCALARS:
        lines.append(f"{name:<24}{parameters[name]:<14.6g}# {SCALARS[name]}")
    for name in LISTS:
        lines.append(f"{name:<24}" + " ".join(f"{item:.6g}" for item in parameters[name]))
    return "\n".join(lines) + "\n"


def write_parameters(parameters, path):
    Path(path).write_text(format_parameters(parameters))


def parse_parameters(text, source="parameters"):
    values = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        name = fields[0]
        if len(fields) < 2:
            raise ParameterError(f"{source} line {number} gives {name} no value")
        if name in values:
            raise ParameterError(f"{source} line {number} repeats {name}")
        if name == "corner":
            values[name] = " ".join(fields[1:])
        elif name in LISTS:
            values[name] = fields[1:]
        elif len(fields) != 2:
            raise ParameterError(f"{source} line {number} gives {name} {len(fields) - 1} values")
        else:
            values[name] = fields[1]
    return Parameters.from_values(values, source)


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"parameter file {path} is missing")
    return parse_parameters(path.read_text(), str(path))


#------------------------------------------------------------------------------
# blocks
#------------------------------------------------------------------------------
class Ring:
    """f(I) = f_0 + K (I - I_0) + c (I - I_0)^2 through the deck's points."""

    def __init__(self, levels_a, frequencies_hz, tau, noise):
        self.centre = float(np.mean(levels_a))
        self.coefficients = np.polyfit(np.asarray(levels_a) - self.centre,
                                       np.asarray(frequencies_hz), 2)
        self.tau = tau
        self.noise = noise

    def frequency(self, current):
        return np.polyval(self.coefficients, np.asarray(current) - self.centre)

    def gain(self, current):
        """K = df/dI at current, in Hz/A."""
        return np.polyval(np.polyder(self.coefficients), np.asarray(current) - self.centre)


def gm_current(phase_deg, theta, amplitude, gm, lag_deg):
    """Transconductor output i(theta), each EMF harmonic through Gm_0 / (1 + j n a)."""
    a = math.tan(math.radians(lag_deg))
    dc_gain = gm * math.sqrt(1.0 + a * a)
    ratio = math.tan(math.radians(phase_deg))
    value = np.full_like(theta, dc_gain * amplitude * math.pi / (4.0 * math.cos(math.radians(phase_deg))))
    for n in etf.HARMONICS:
        magnitude = math.sqrt(1.0 + ratio ** 2) / math.sqrt(1.0 + (n * ratio) ** 2)
        gain = dc_gain / math.sqrt(1.0 + (n * a) ** 2)
        value += gain * amplitude * magnitude / n * np.sin(n * theta - math.atan(n * ratio) - math.atan(n * a))
    return value


#------------------------------------------------------------------------------
# loop
#------------------------------------------------------------------------------
class Loop:
    def __init__(self, parameters, noise=True, seed=1):
        p = parameters
        self.parameters = p
        levels = np.asarray(p["levels_ua"]) * 1e-6
        self.rings = [Ring(levels, np.asarray(p[f"ring_{name}_mhz"]) * 1e6,
                           p[f"ring_{name}_tau_ns"] * 1e-9, p[f"ring_{name}_noise_pa"] * 1e-12)
                      for name in "ab"]
        self.amplitude = AMPLITUDE_TYPICAL * p["heater_mw"] / HEATER_POWER_TYPICAL
        self.gm = p["gm_us"] * 1e-6
        self.lag = p["gm_lag_deg"]
        self.current = p["current_ua"] * 1e-6
        self.offset = p["offset_ua"] * 1e-6
        self.reference_delay = p["reference_delay_ns"] * 1e-9
        self.swap_delay = p["swap_delay_ns"] * 1e-9
        self.charges = {(edge, index): p[f"charge_{edge}_{ring}_fc"] * 1e-15
                        for edge in EDGE_NAMES for index, ring in enumerate("ab")}
        self.noise = noise
        self.generator = np.random.default_rng(seed)

        # count noise a window, Gaussian sigma
        window = math.sqrt(PERIOD / 2.0)
        gains = [ring.gain(self.current) for ring in self.rings]
        signal = self.gm * p["input_nv"] * 1e-9 * window
        self.signal_sigma = [EDGES_PER_CYCLE * gain * signal for gain in gains]
        self.ring_sigma = [EDGES_PER_CYCLE * gain * ring.noise * window
                           for gain, ring in zip(gains, self.rings)]

    #--------------------------------------------------------------------------
    # one window
    #--------------------------------------------------------------------------
    def _edges(self, previous_reference, reference, swap, start):
        """Q before the window and its edges (time, name) inside it.

        The previous period's reference and this one's are delayed by the
        switch delay, and SWAP toggles after the logic and switch delays, at
        this window's start and again at the next one's.
        """
        swap_time = WINDOW_START + SWAP_DELAY + self.swap_delay
        pulses = [((previous_reference + 90.0) / 360.0 * PERIOD - PERIOD + self.reference_delay,
                   (previous_reference + 270.0) / 360.0 * PERIOD - PERIOD + self.reference_delay),
                  ((reference + 90.0) / 360.0 * PERIOD + self.reference_delay,
                   (reference + 270.0) / 360.0 * PERIOD + self.reference_delay)]
        events = [(edge, 0, "ref") for pulse in pulses for edge in pulse]
        events += [(swap_time, 1, "swap"), (swap_time + PERIOD, 1, "swap")]
        events.sort()

        def swap_before(moment):
            if moment > swap_time + PERIOD:
                return 1 - swap
            return swap if moment > swap_time else 1 - swap

        # Q just before start, ahead of any edge that falls at start itself
        high = any(rise < start <= fall for rise, fall in pulses)
        initial = int(high) ^ swap_before(start)

        edges, q = [], initial
        for moment, _, kind in events:
            if not start <= moment < start + PERIOD:
                continue
            edges.append((moment, f"{kind}_{'down' if q else 'up'}"))
            q = 1 - q
        return initial, edges

    def tables(self, phase_deg, capture=None):
        """Each ring's count advance a window, by previous reference, reference and SWAP.

        Indexed [ring, previous reference (0 or 45), reference, SWAP].
        """
        start = WINDOW_START + (CAPTURE_DELAY if capture is None else capture)
        time = np.linspace(start - PERIOD / 16, start + PERIOD * 17 / 16, GRID * 9 // 8 + 1)
        signal = self.offset + gm_current(phase_deg, 2.0 * math.pi * time / PERIOD,
                                          self.amplitude, self.gm, self.lag)
        plus, minus = self.current + 0.5 * signal, self.current - 0.5 * signal

        # cumulative cycles of each ring on each output, by the trapezoid rule
        step = time[1] - time[0]
        cumulative = {}
        for index, ring in enumerate(self.rings):
            for sign, current in ((1, plus), (-1, minus)):
                rate = ring.frequency(current)
                cumulative[index, sign] = np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * step)))

        def current_at(moment, ring_index, q):
            value = np.interp(moment, time, signal)
            sign = q if ring_index == 0 else -q
            return self.current + 0.5 * sign * value

        table = np.zeros((2, 2, 2, 2))
        for previous in (0, 1):
            for reference in (0, 1):
                for swap in (0, 1):
                    q_start, edges = self._edges(45.0 * previous, 45.0 * reference, swap, start)
                    for index, ring in enumerate(self.rings):
                        cycles, q, moment = 0.0, q_start, start
                        for edge_time, name in edges + [(start + PERIOD, None)]:
                            sign = (1 if q else -1) * (1 if index == 0 else -1)
                            curve = cumulative[index, sign]
                            cycles += np.interp(edge_time, time, curve) - np.interp(moment, time, curve)
                            if name is None:
                                break
                            before = current_at(edge_time, index, 1 if q else -1)
                            after = current_at(edge_time, index, -1 if q else 1)
                            cycles -= ring.tau * (ring.frequency(after) - ring.frequency(before))
                            cycles += ring.gain(after) * self.charges[name, index]
                            q, moment = 1 - q, edge_time
                        table[index, previous, reference, swap] = EDGES_PER_CYCLE * cycles
        return table

    def open_loop_counts(self, phase_deg=40.0):
        """Swap-signed count difference a window with HOLD on REF0, between REF45 falling edges."""
        table = self.tables(phase_deg, capture=0.0)
        even = table[0, 0, 0, 0] - table[1, 0, 0, 0]
        odd = table[0, 0, 0, 1] - table[1, 0, 0, 1]
        return 0.5 * (even - odd)

    #--------------------------------------------------------------------------
    # conversions
    #--------------------------------------------------------------------------
    def convert(self, phases, periods, hold_windows=4, hold_words=2, shifts=None, starts=None):
        """One record a phase, each with its own ring start and frequency shift.

        shifts adds counts a window to both rings (a centre frequency offset),
        which moves the fractional part of each ring's advance.
        """
        phases = np.atleast_1d(np.asarray(phases, dtype=float))
        count = len(phases)
        if hold_windows < 2 or hold_windows % 2 or hold_words > hold_windows or periods % 2:
            raise ValueError("HOLD windows, HOLD words and periods must be even")
        shifts = np.zeros(count) if shifts is None else np.broadcast_to(np.asarray(shifts, float), (count,))
        if starts is None:
            starts = self.generator.random((count, 2))
        cache = {}
        for phase in phases:
            if phase not in cache:
                cache[phase] = self.tables(phase)
        advances = np.stack([cache[phase] for phase in phases])
        rows = np.arange(count)

        ring_phase = np.array(starts, dtype=float).reshape(count, 2)
        captured = np.floor(ring_phase).astype(np.int64)
        mismatch = np.zeros(count, dtype=np.int64)
        pair_first = np.zeros(count, dtype=np.int64)
        state = np.zeros(count, dtype=np.int64)
        previous = np.zeros(count, dtype=np.int64)
        reference = np.zeros(count, dtype=np.int64)
        hold, bits, words = [], [], []

        for window in range(hold_windows + periods):
            swap = window % 2
            advance = advances[rows, :, previous, reference, swap] + shifts[:, None]
            if self.noise:
                common = self.generator.standard_normal(count)
                for index in (0, 1):
                    sign = 0.5 if index == 0 else -0.5
                    advance[:, index] += sign * self.signal_sigma[index] * common
                    advance[:, index] += self.ring_sigma[index] * self.generator.standard_normal(count)
            ring_phase += advance
            now = np.floor(ring_phase).astype(np.int64)
            difference = (now[:, 0] - captured[:, 0]) - (now[:, 1] - captured[:, 1])
            captured = now

            # logic, as rd_control
            corrected = difference - mismatch
            step = -corrected if swap else corrected
            if window < hold_windows:
                hold.append(step % WORD_MODULUS)
                if swap:
                    mismatch = (pair_first + difference) >> 1
                else:
                    pair_first = difference
                decision = np.zeros(count, dtype=np.int64)
            else:
                state = state + step
                decision = (state > 0).astype(np.int64)
                bits.append(decision)
                words.append(state % WORD_MODULUS)
            previous, reference = reference, decision

        hold = np.array(hold[hold_windows - hold_words:]).T
        bits, words = np.array(bits).T, np.array(words).T
        swaps = [index % 2 for index in range(periods)]
        return [Record(periods, [int(word) for word in hold[row]], [int(bit) for bit in bits[row]],
                       [int(word) for word in words[row]], list(swaps)) for row in range(count)]
