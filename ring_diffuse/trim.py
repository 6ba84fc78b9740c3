#------------------------------------------------------------------------------
# trim.py : single-point trim of one part
#------------------------------------------------------------------------------
"""Single-point trim and the temperature it gives.

A trim is the phase error of one part measured at one known temperature.
It is subtracted from every later phase of the same part before the ETF law
is inverted, so the part is named by its corner, the netlist it ran on and
its mismatch seed, and a trim is refused on a record of any other part.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ring_diffuse import etf

NETLISTS = ("model", "schematic", "extracted")
IDENTITY = ("corner", "netlist", "seed")
FIELDS = IDENTITY + ("temperature_c", "phase_error_deg")
CORNER_NAME = re.compile(r"[A-Za-z0-9_.+-]+")
SEED = re.compile(r"none|[1-9][0-9]*")
TITLE = "# ring-diffuse single-point trim"


class TrimError(ValueError):
    """A trim that can't be read or doesn't belong to the record."""


@dataclass
class Trim:
    corner: str
    netlist: str
    seed: str
    temperature_c: float
    phase_error_deg: float


@dataclass
class Reading:
    phase_deg: float
    temperature_c: float


#------------------------------------------------------------------------------
# identity of a part
#------------------------------------------------------------------------------
def identity(key, value):
    """An identity field in its written form; ValueError when it is garbled."""
    text = str(value).strip()
    if key == "corner":
        valid = CORNER_NAME.fullmatch(text)
    elif key == "netlist":
        valid = text in NETLISTS
    elif key == "seed":
        valid = SEED.fullmatch(text)
    else:
        raise ValueError(f"'{key}' is no identity field")
    if not valid:
        allowed = {"corner": "a corner name", "netlist": " or ".join(NETLISTS),
                   "seed": "a positive integer or none"}[key]
        raise ValueError(f"{key} '{text}' is not {allowed}")
    return text


def part(record):
    """Corner, netlist and seed that a record names."""
    named = []
    for key in IDENTITY:
        value = getattr(record, key, None)
        if value is None:
            raise TrimError(f"the record names no {key}, so no trim can be matched to it")
        try:
            named.append(identity(key, value))
        except ValueError as error:
            raise TrimError(f"the record's {error}") from None
    return tuple(named)


def _check_temperature(temperature_c, source):
    low, high = etf.TEMPERATURE_RANGE_C
    if not (math.isfinite(temperature_c) and low <= temperature_c <= high):
        raise TrimError(f"{source} temperature {temperature_c:g} C lies outside {low:g} to {high:g} C")


#------------------------------------------------------------------------------
# files
#------------------------------------------------------------------------------
def parse(text, source="trim"):
    values = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        where = f"{source} line {number}"
        if fields[0] not in FIELDS:
            raise TrimError(f"{where} holds the unknown field '{fields[0]}'")
        if fields[0] in values:
            raise TrimError(f"{where} repeats the field '{fields[0]}'")
        if len(fields) != 2:
            raise TrimError(f"{where} can't be read: '{raw.strip()}'")
        key, value = fields
        try:
            if key in IDENTITY:
                values[key] = identity(key, value)
            else:
                values[key] = float(value)
                if not math.isfinite(values[key]):
                    raise ValueError(f"{key} '{value}' is not a finite number")
        except ValueError as error:
            raise TrimError(f"{where} can't be read: {error}") from None
    missing = [key for key in FIELDS if key not in values]
    if missing:
        raise TrimError(f"{source} lacks the field{'s' * (len(missing) > 1)} {', '.join(missing)}")
    _check_temperature(values["temperature_c"], source)
    return Trim(**values)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"trim file {path} is missing")
    return parse(path.read_text(), str(path))


def format_trim(trim):
    rows = [("corner", trim.corner), ("netlist", trim.netlist), ("seed", trim.seed),
            ("temperature_c", f"{trim.temperature_c:.2f}"),
            ("phase_error_deg", f"{trim.phase_error_deg:.4f}")]
    return "\n".join([TITLE] + [f"{key:<15} {value}" for key, value in rows]) + "\n"


#------------------------------------------------------------------------------
# taking and applying
#------------------------------------------------------------------------------
def take(record, phase_deg, temperature_c):
    """Trim from the phase read on a record converted at a known temperature."""
    corner, netlist, seed = part(record)
    _check_temperature(temperature_c, "trim")
    return Trim(corner, netlist, seed, float(temperature_c), phase_deg - etf.phase_at(temperature_c))


def check(trim, record):
    for key, named in zip(IDENTITY, part(record)):
        if getattr(trim, key) != named:
            raise TrimError(f"the trim was taken on {key} {getattr(trim, key)}, "
                            f"and the record names {key} {named}")


def apply(trim, record, phase_deg):
    """Trimmed phase and die temperature; etf.TemperatureError outside the law's range."""
    check(trim, record)
    trimmed = phase_deg - trim.phase_error_deg
    return Reading(trimmed, etf.temperature_at(trimmed))
