#------------------------------------------------------------------------------
# waveform.py : records sampled from a readout transient
#------------------------------------------------------------------------------
"""Reads the digital outputs of a readout deck and samples them per window.

Window j runs from the REF45 falling edge at WINDOW_START + (j - 1) T to
the next one, and its word is registered at the heater clock's rising edge
that follows, at (j + 2) T.
"""

import os
from pathlib import Path

from ring_diffuse.estimator import Record, RecordError

PERIOD = 12.5e-6
WINDOW_START = 23.4375e-6     # reset released on the second heater clock fall
STROBE_SAMPLE = 3.0e-6       # after the heater clock edge, inside the strobe pulse
WORD_BITS = 6


class WaveformError(RuntimeError):
    """A transient that can't be read."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform {path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveformError(f"waveform {path} has no header line")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        values = line.split()
        if len(values) != len(names):
            raise WaveformError(f"waveform {path} line {number} holds {len(values)} values, not {len(names)}")
        for name, value in zip(names, values):
            columns[name].append(float(value))
    if len(columns["time"]) < 2:
        raise WaveformError(f"waveform {path} holds no samples")
    return {name.lower(): values for name, values in columns.items()}


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise WaveformError("SIGNOFF_VDD is not set")
    return float(value)


class Sampler:
    def __init__(self, columns, vdd):
        self.columns = columns
        self.threshold = 0.5 * vdd
        self.time = columns["time"]
        self.step = (self.time[-1] - self.time[0]) / (len(self.time) - 1)

    def value(self, name, at):
        if not self.time[0] <= at <= self.time[-1]:
            raise WaveformError(f"sample at {at * 1e6:.3f} us lies outside the transient")
        key = f"v({name})"
        if key not in self.columns:
            raise WaveformError(f"waveform holds no {key}")
        index = round((at - self.time[0]) / self.step)
        return self.columns[key][index]

    def level(self, name, at):
        return 1 if self.value(name, at) > self.threshold else 0

    def word(self, at):
        return sum(self.level(f"word{bit}", at) << bit for bit in range(WORD_BITS))

    def strobe_time(self, window):
        return (window + 2) * PERIOD + STROBE_SAMPLE

    def window(self, window):
        """BIT, WORD and the SWAP sign in force during the window."""
        strobed = self.strobe_time(window)
        if not self.level("strobe", strobed):
            raise RecordError(f"no strobe follows window {window}")
        swap = self.level("swap", WINDOW_START + (window - 0.5) * PERIOD)
        return self.level("bit", strobed), self.word(strobed), swap


def hold_words(sampler, windows):
    words = []
    for window in windows:
        bit, word, _ = sampler.window(window)
        if bit:
            raise RecordError(f"BIT is 1 in HOLD window {window}")
        words.append(word)
    return words


def record(sampler, hold_windows, first, periods):
    rows = [sampler.window(window) for window in range(first, first + periods)]
    return Record(periods, hold_words(sampler, hold_windows),
                  [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows])
