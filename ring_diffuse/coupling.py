#------------------------------------------------------------------------------
# coupling.py : coupling between the rings of an extracted ring pair
#------------------------------------------------------------------------------
"""Reads the C lines of an extracted rd_cco_pair and sums, for every net that
sets a ring's current, the capacitance from the other ring's full-swing nets.

Run as: python3 -m ring_diffuse.coupling build/signoff/rd_cco_pair/netlists/rd_cco_pair.spice
"""
import argparse
import re
import sys

SUPPLIES = {"VDD", "VSS"}
INPUTS   = ("IA", "IB")
SCALE    = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER   = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


#------------------------------------------------------------------------------
# netlist
#------------------------------------------------------------------------------
def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


class Netlist:
    """Ports, device terminals and summed net-to-net capacitance of one cell."""

    def __init__(self, ports, devices, capacitance):
        self.ports = ports
        self.devices = devices
        self.capacitance = capacitance

    def between(self, first, second):
        return self.capacitance.get(frozenset((first, second)), 0.0)


def read(text, cell="rd_cco_pair"):
    # continuation lines joined, comments dropped
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    ports, devices, capacitance = None, [], {}
    closed = False
    for number, line in enumerate(lines):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            ports = fields[2:]
            continue
        if ports is None or closed:
            continue
        if keyword.startswith(".ends"):
            closed = True
        elif keyword.startswith("c"):
            if len(fields) != 4:
                raise ValueError(f"capacitor line {number + 1} has {len(fields)} fields: {line}")
            key = frozenset(fields[1:3])
            if len(key) != 2:
                raise ValueError(f"capacitor line {number + 1} joins a net to itself: {line}")
            capacitance[key] = capacitance.get(key, 0.0) + value(fields[3])
        elif keyword.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 3:
                raise ValueError(f"device line {number + 1} has too few nodes: {line}")
            devices.append(nodes[:-1])
    if ports is None:
        raise ValueError(f"no subcircuit {cell}")
    if not closed:
        raise ValueError(f"subcircuit {cell} has no .ends")
    if not capacitance:
        raise ValueError(f"subcircuit {cell} has no capacitor lines")
    return Netlist(ports, devices, capacitance)


#------------------------------------------------------------------------------
# rings
#------------------------------------------------------------------------------
def rings(netlist):
    """Nets of each ring: those joined to its input through device terminals.

    A MOSFET's bulk is left out, and so are the supplies, so the two rings
    come out as two separate groups.
    """
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for nodes in netlist.devices:
        terminals = [net for net in (nodes[:3] if len(nodes) == 4 else nodes) if net not in SUPPLIES]
        for net in terminals[1:]:
            parent[root(net)] = root(terminals[0])
    groups = {}
    for name in INPUTS:
        if name not in parent:
            raise ValueError(f"input {name} reaches no device")
        members = {net for net in parent if root(net) == root(name)}
        groups[name[-1]] = members
    if groups["A"] & groups["B"]:
        raise ValueError("the two rings share nets")
    return groups


def current_nets(netlist, members):
    """Gates of the ring's diode-connected MOSFETs (its input and PMOS mirror gate)."""
    return sorted({nodes[1] for nodes in netlist.devices
                   if len(nodes) == 4 and nodes[1] in (nodes[0], nodes[2]) and nodes[1] in members})


def largest(netlist, firsts, seconds):
    """Largest capacitance between the two sets, with its nets (none when nothing couples)."""
    pairs = [(netlist.between(a, b), a, b) for a in firsts for b in seconds if a != b]
    worst = max(pairs) if pairs else (0.0, None, None)
    return worst if worst[0] > 0 else (0.0, None, None)


def report(netlist):
    """Coupling figures in fF, as a dictionary."""
    groups = rings(netlist)
    figures = {"sums": {}, "largest": {}}
    taps = {ring: sorted(set(netlist.ports) & members - set(INPUTS)) for ring, members in groups.items()}
    for ring, members in groups.items():
        other = "B" if ring == "A" else "A"
        quiet = current_nets(netlist, members)
        if len(quiet) != 2:
            raise ValueError(f"ring {ring} has {len(quiet)} current-setting nets, not 2: {quiet}")
        swing = groups[other] - set(current_nets(netlist, groups[other]))
        for net in quiet:
            total = sum(netlist.between(net, aggressor) for aggressor in swing)
            worst = largest(netlist, [net], swing)
            figures["sums"][net] = (total * 1e15, worst[2], worst[0] * 1e15)
        worst = largest(netlist, ["I" + ring], taps[ring])
        figures["largest"]["input I%s to own taps" % ring] = (worst[0] * 1e15, worst[1], worst[2])
    worst = largest(netlist, taps["A"], taps["B"])
    figures["largest"]["taps A to taps B"] = (worst[0] * 1e15, worst[1], worst[2])
    worst = largest(netlist, groups["A"], groups["B"])
    figures["largest"]["any net A to any net B"] = (worst[0] * 1e15, worst[1], worst[2])
    return figures


#------------------------------------------------------------------------------
# command
#------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="coupling between the rings of an extracted rd_cco_pair")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="rd_cco_pair")
    arguments = parser.parse_args(argv)
    with open(arguments.netlist) as handle:
        figures = report(read(handle.read(), arguments.cell))

    print("%-8s %12s   %s" % ("net", "sum fF", "largest from the other ring"))
    for net, (total, aggressor, worst) in figures["sums"].items():
        print("%-8s %12.5f   %s" % (net, total, "%s %.5f fF" % (aggressor, worst) if aggressor else "none"))
    for name, (worst, first, second) in figures["largest"].items():
        print("largest, %s: %s" % (name, "%.5f fF (%s, %s)" % (worst, first, second) if first else "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
