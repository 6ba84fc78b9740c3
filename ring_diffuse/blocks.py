#------------------------------------------------------------------------------
# blocks.py : block simulations that parameterise the loop model
#------------------------------------------------------------------------------
"""Block decks that give the loop model its parameters.

Both decks, benches/model_ring.sp and benches/model_chain.sp, run at the
corner and mismatch sample that signoff sets up, with the current levels and
the edge moments written into the run folder beside them. The ring deck feeds rd_cco_pair from ideal currents through 10 Mohm and 50 fF,
as the cco bench does, for each ring's frequency at a few currents, its input
time constant and its input current noise. The chain deck drives rd_bias,
rd_gm, rd_demod and rd_cco_pair from the thermopile's 2 x 10 kohm for the
transconductance and its lag at 80 kHz and the input noise, and steps the
demodulator through its four kinds of commutation at zero input for
the offset X, the switch delays and the charge each edge injects. The heater
switch with the bench heater beside it gives the heater power.
"""

import copy
import math
import os
import subprocess
from pathlib import Path

import numpy as np

from ring_diffuse import counts, model

RING_LEVELS = (1.2e-6, 1.6e-6, 2.0e-6, 2.4e-6, 2.8e-6)     # A, 60 to 140 % of I0
OFFSET_LEVELS = (1.4e-6, 2.0e-6, 2.6e-6)
SETTLE = 0.3e-6           # s, from a current step to the first counted edge
STEP_CHARGE = 2.4e-12     # A s, a level counts for this charge over its current, three cycles at slow

# chain transient, one commutation every spacing, both sized in cycles of the
# slower ring at the level nearest I0 as the ring deck measured it
START_CYCLES = 2.0
EDGE_CYCLES = 3.5
EDGES = model.EDGE_NAMES  # SWAP falls, REF0 rises and falls, SWAP rises
GUARD = 30e-9             # s, ahead of an edge, where the current is still the old one
SETTLED = 150e-9          # s, after an edge, by which the new current has settled
CYCLES = 1                # whole ring cycles for each settled current
SLOW_MARGIN = 1.2         # on the slowest cycle, when the chain deck runs again

RING_DECK  = Path("benches/model_ring.sp")
CHAIN_DECK = Path("benches/model_chain.sp")


class BlockError(RuntimeError):
    """A block simulation that failed or can't be read."""


class ShortCycles(BlockError):
    """Too few ring cycles between the chain deck's edges."""


#------------------------------------------------------------------------------
# environment
#------------------------------------------------------------------------------
class Session:
    """Corner, sample and files that signoff hands a command."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise BlockError("not run by signoff: " + ", ".join(missing) + " unset")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.seed = environ.get("SIGNOFF_SEED") or ""
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.temperature = None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)

    @property
    def name(self):
        name = f"{self.corner} sample {self.seed}" if self.seed else self.corner
        return name if self.temperature is None else f"{name} at {self.temperature:g} C"

    def includes(self):
        text = f".include {self.header}\n.include {self.netlist}\n"
        # ngspice takes the last .temp, so this overrides the header's
        if self.temperature is not None:
            text += f".temp {self.temperature:g}\n"
        return text

    def at(self, temperature):
        """A copy whose decks run at their own temperature, in a folder of their own."""
        other = copy.copy(self)
        other.temperature = other.temp = float(temperature)
        label = f"{other.temperature:g}".replace("-", "m")
        other.folder = self.folder / f"temp_{label}"
        other.folder.mkdir(parents=True, exist_ok=True)
        return other

    def run(self, name, text):
        """Runs one deck in the run folder and returns its log."""
        init = self.folder / ".spiceinit"
        if not init.is_file():
            init.write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                            "set numdgt=10\nset ngbehavior=hsa\n")
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log = self.folder / f"{name}.log"
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=output, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise BlockError(f"{name} deck failed with exit status {result.returncode}, see {log}")
        for line in text.splitlines():
            lowered = line.lower()
            if lowered.startswith("error") or "simulation interrupted" in lowered \
                    or "timestep too small" in lowered:
                raise BlockError(f"{name} deck: {line.strip()}")
        return text


def figures(text, names, source):
    """Values printed as 'name = value' in a log."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        key = parts[0].strip()
        if key in names:
            try:
                found[key] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise BlockError(f"{source} prints {key} as '{parts[1].strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{source} does not print " + ", ".join(missing))
    for name, value in found.items():
        if not math.isfinite(value):
            raise BlockError(f"{source} prints {name} = {value}")
    return found


def read_columns(path, names):
    """wrdata output with vector names, as numpy columns."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise BlockError(f"{path} is empty")
    header = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path} can't be read: {error}") from None
    if data.shape[1] != len(header) or len(data) < 2:
        raise BlockError(f"{path} holds {data.shape[1]} columns under {len(header)} names")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise BlockError(f"{path} holds no " + ", ".join(missing))
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path} holds a value that is not a number")
    return columns


#------------------------------------------------------------------------------
# decks
#------------------------------------------------------------------------------
def subcircuits(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def inline(path, root, cells):
    """Deck lines with its includes in place and $ROOT filled in.

    An include that defines a cell of the netlist is left out, so the cells
    come from $SIGNOFF_NETLIST alone, as they do for a plain deck. An include
    without $ROOT names a file that the command writes into its run folder,
    and is left for ngspice to read there.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include" and "$ROOT" in line:
            if len(fields) != 2:
                raise BlockError(f"{path}: can't read '{line.strip()}'")
            target = Path(fields[1].replace("$ROOT", str(root)))
            if not target.is_file():
                raise BlockError(f"{path} includes {target}, which is missing")
            if subcircuits(target.read_text()) & cells:
                continue
            lines.extend(inline(target, root, cells))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def deck_text(session, deck, root=None):
    """A plain deck of benches/ with the run's header and netlist after its title."""
    root = Path.cwd() if root is None else Path(root)
    cells = subcircuits(session.netlist.read_text())
    lines = inline(root / deck, root, cells)
    return "\n".join([lines[0], session.includes()] + lines[1:]) + "\n"


#------------------------------------------------------------------------------
# measurements
#------------------------------------------------------------------------------
def level_schedule(levels):
    """Start and end of each input current level."""
    bounds, start = [], 0.0
    for level in levels:
        span = SETTLE + STEP_CHARGE / level
        bounds.append((start, start + span))
        start += span
    return bounds


def cycle_marks(time, tap_sum, vdd):
    """Every sixth tap edge, one mark a ring cycle."""
    edges = counts.edges(time, tap_sum, 1.5 * vdd)
    return edges[::6], edges


def frequency(edges, start, stop):
    """Ring frequency from the whole cycles between start and stop."""
    inside = edges[(edges >= start) & (edges < stop)]
    cycles = (len(inside) - 1) // 6
    if cycles < 2:
        raise BlockError(f"fewer than two ring cycles between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    return cycles / (inside[6 * cycles] - inside[0])


def input_tau(frequencies, impedance):
    """Time constant of the input node from where |Z| falls to 1/sqrt(2) of its low value."""
    frequencies = np.asarray(frequencies, dtype=float)
    impedance = np.asarray(impedance, dtype=float)
    target = impedance[0] / math.sqrt(2.0)
    below = np.nonzero(impedance < target)[0]
    if len(frequencies) < 2 or not len(below) or below[0] == 0:
        raise BlockError("the input impedance does not fall through its corner in the sweep")
    index = below[0]
    ratio = (target - impedance[index - 1]) / (impedance[index] - impedance[index - 1])
    corner = math.exp(math.log(frequencies[index - 1])
                      + ratio * (math.log(frequencies[index]) - math.log(frequencies[index - 1])))
    return 1.0 / (2.0 * math.pi * corner)


def integral(time, value, start, stop):
    """Trapezoid integral of value from start to stop, both inside the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BlockError(f"integral from {start} to {stop} s lies outside the record")
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def edge_charge(time, current, marks, moment):
    """Charge an edge adds against an ideal step of the current at moment.

    The settled currents before and after are means over whole ring cycles,
    so the kick of each ring edge on its input cancels, and the charge is
    taken from the last cycle mark before the edge to the first after it.
    Returns the charge and the currents before and after.
    """
    marks = np.asarray(marks, dtype=float)
    before = marks[marks <= moment - GUARD]
    after = marks[marks >= moment + SETTLED]
    if len(before) < CYCLES + 1 or len(after) < CYCLES + 1:
        raise ShortCycles(f"too few ring cycles around the edge at {moment * 1e6:.3f} us")
    start, stop = before[-1], after[0]
    old = integral(time, current, before[-1 - CYCLES], start) / (start - before[-1 - CYCLES])
    new = integral(time, current, stop, after[CYCLES]) / (after[CYCLES] - stop)
    charge = integral(time, current, start, stop) - old * (moment - start) - new * (stop - moment)
    return charge, old, new


def commutation_delay(time, gate_a, gate_b, vdd, moment):
    """Delay from moment to the midpoint of the two switch gates' crossings."""
    crossings = []
    for gate in (gate_a, gate_b):
        found = counts.edges(time, gate, 0.5 * vdd)
        near = found[(found > moment - 5e-9) & (found < moment + 30e-9)]
        if len(near) != 1:
            raise BlockError(f"a switch gate crosses {len(near)} times near the edge at {moment * 1e6:.3f} us")
        crossings.append(near[0])
    return 0.5 * (crossings[0] + crossings[1]) - moment


#------------------------------------------------------------------------------
# ring deck
#------------------------------------------------------------------------------
def ring_deck(session, levels):
    bounds = level_schedule(levels)
    wave = []
    for index, ((start, stop), level) in enumerate(zip(bounds, levels)):
        first = start + 1e-9 if index else 0.0
        wave.append(f"{first:.6g} {level:.6g} {stop:.6g} {level:.6g}")
    pwl = " ".join(wave)
    (session.folder / "ring_levels.spice").write_text(
        "* ring_levels.spice : input current levels of the ring deck\n"
        f"IINA   0  ia  dc 2u ac 1 pwl({pwl})\n"
        f"IINB   0  ib  dc 2u ac 1 pwl({pwl})\n"
        f".csparam ring_stop={bounds[-1][1]:.6g}\n")
    return deck_text(session, RING_DECK)


def ring(session, levels):
    """Frequencies, time constants and current noise of both rings."""
    log = session.run("ring", ring_deck(session, levels))
    noise = figures(log, ["ring_noise_a", "ring_noise_b"], "ring deck")
    impedance = read_columns(session.folder / "ring_ac.dat", ["frequency", "za", "zb"])
    taus = [input_tau(impedance["frequency"], impedance[name]) for name in ("za", "zb")]
    taps = read_columns(session.folder / "ring.dat", ["time", "suma", "sumb"])
    result = {"levels": list(levels), "tau": taus, "noise": [noise["ring_noise_a"], noise["ring_noise_b"]]}
    for name, column in (("a", "suma"), ("b", "sumb")):
        _, edges = cycle_marks(taps["time"], taps[column], session.vdd)
        result[name] = [frequency(edges, start + SETTLE, stop) for start, stop in level_schedule(levels)]
    return result


#------------------------------------------------------------------------------
# chain deck
#------------------------------------------------------------------------------
def edge_times(cycle):
    """Moments of the four commutations, with the transient's stop last."""
    start = 0.3e-6 + START_CYCLES * cycle
    spacing = GUARD + SETTLED + EDGE_CYCLES * cycle
    return [start + index * spacing for index in range(len(EDGES) + 1)]


def chain_deck(session, cycle):
    times = edge_times(cycle)
    moments = dict(zip(EDGES, times))

    def steps(rising, falling):
        level, points = False, ["0 0"]
        for moment in sorted(rising + falling):
            new = moment in rising
            points.append(f"{moment - 0.5e-9:.10g} {session.vdd if level else 0}")
            points.append(f"{moment + 0.5e-9:.10g} {session.vdd if new else 0}")
            level = new
        return " ".join(points)

    # SWAP comes from a kit inverter, so its source is inverted
    reference = steps([moments["ref_up"]], [moments["ref_down"]])
    swap = steps([moments["swap_down"]], [moments["swap_up"]])
    (session.folder / "chain_edges.spice").write_text(
        "* chain_edges.spice : commutation edges of the chain deck\n"
        f"VREF0  ref0s  0  pwl({reference})\n"
        f"VSWAP  swaps  0  pwl({swap})\n"
        f".csparam chain_stop={times[-1]:.6g}\n")
    return deck_text(session, CHAIN_DECK)


def chain(session, taus, cycle):
    """Transconductance, offset, delays, injected charges and input noise.

    The edges are spaced by the ring deck's cycle at I0. A mismatch sample
    can move the rings' centre current far from I0 in the chain, so when a
    ring runs too slowly for that spacing the deck is run once more with the
    slowest cycle it showed.
    """
    try:
        return chain_run(session, taus, cycle)
    except ShortCycles:
        data = read_columns(session.folder / "chain.dat", ["time", "suma", "sumb"])
        slowest = max(float(np.median(np.diff(cycle_marks(data["time"], data[f"sum{ring}"],
                                                          session.vdd)[0])))
                      for ring in "ab")
        if not slowest > cycle:
            raise
        return chain_run(session, taus, SLOW_MARGIN * slowest)


def chain_run(session, taus, cycle):
    log = session.run("chain", chain_deck(session, cycle))
    values = figures(log, ["heater_mw", "gm_us", "gm_lag_deg", "input_nv"], "chain deck")
    data = read_columns(session.folder / "chain.dat", ["time", "suma", "sumb", "ia", "ib", "ga", "gb"])
    time = data["time"]
    marks = {ring: cycle_marks(time, data[f"sum{ring}"], session.vdd)[0] for ring in "ab"}

    plus, minus, delays, charges = [], [], {}, {}
    for edge, moment in zip(EDGES, edge_times(cycle)):
        delay = commutation_delay(time, data["ga"], data["gb"], session.vdd, moment)
        delays[edge] = delay
        for ring in "ab":
            charge, old, new = edge_charge(time, data[f"i{ring}"], marks[ring], moment)
            # ring A is on OUTP while Q is 1
            on_plus_before = edge.endswith("down") == (ring == "a")
            (plus if on_plus_before else minus).append(old)
            (minus if on_plus_before else plus).append(new)
            tau = taus[0 if ring == "a" else 1]
            # The ideal-step deficit of the delay and the ring's input pole is
            # modelled apart, so only the rest counts as injected charge.
            charges[f"{edge}_{ring}"] = charge + (new - old) * (delay + tau)

    current_plus, current_minus = float(np.mean(plus)), float(np.mean(minus))
    reference_delay = np.mean([delays[edge] for edge in EDGES if edge.startswith("ref")])
    swap_delay = np.mean([delays[edge] for edge in EDGES if edge.startswith("swap")])
    return {
        "heater_mw": values["heater_mw"],
        "gm_us": values["gm_us"],
        "gm_lag_deg": values["gm_lag_deg"],
        "input_nv": values["input_nv"],
        "current_ua": 0.5e6 * (current_plus + current_minus),
        "offset_ua": 1e6 * (current_plus - current_minus),
        "reference_delay_ns": 1e9 * reference_delay,
        "swap_delay_ns": 1e9 * swap_delay,
        "charges": charges,
    }


#------------------------------------------------------------------------------
# parameters
#------------------------------------------------------------------------------
def measure(session, levels=RING_LEVELS):
    """Runs both decks and returns the model's parameters."""
    rings = ring(session, levels)
    nearest = int(np.argmin(np.abs(np.asarray(levels) - 2e-6)))
    cycle = 1.0 / min(rings["a"][nearest], rings["b"][nearest])
    path = chain(session, rings["tau"], cycle)
    values = {
        "corner": session.name,
        "heater_mw": path["heater_mw"],
        "gm_us": path["gm_us"],
        "gm_lag_deg": path["gm_lag_deg"],
        "input_nv": path["input_nv"],
        "current_ua": path["current_ua"],
        "offset_ua": path["offset_ua"],
        "reference_delay_ns": path["reference_delay_ns"],
        "swap_delay_ns": path["swap_delay_ns"],
        "levels_ua": [1e6 * level for level in rings["levels"]],
    }
    for index, name in enumerate("ab"):
        values[f"ring_{name}_mhz"] = [1e-6 * value for value in rings[name]]
        values[f"ring_{name}_tau_ns"] = 1e9 * rings["tau"][index]
        values[f"ring_{name}_noise_pa"] = 1e12 * rings["noise"][index]
    for key, charge in path["charges"].items():
        values[f"charge_{key}_fc"] = 1e15 * charge
    parameters = model.Parameters.from_values(values)
    model.write_parameters(parameters, session.folder / "model.par")
    return parameters
