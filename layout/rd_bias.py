#------------------------------------------------------------------------------
# rd_bias.py : layout of the cascode mirror bias with start-up
#------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Pen, dummy, gate_bar, li_drop, strap  # noqa: E402

#------------------------------------------------------------------------------
# floorplan in um
#------------------------------------------------------------------------------
STRIP_GAP  = 0.6
BUS        = 0.4
TRACK      = 0.4
SINK_L     = 9.0
CASC_L     = 1.0
UNIT_L     = 1.0
PCASC_L    = 0.5
PSHARED    = 0.6             # contact between a PMOS unit and its cascode

WIDTH      = 60.48           # sink row, the widest
RIGHT_RAIL = WIDTH + 1.3     # met2 strap joining the two substrate taps

SINK_TAP   = 0.0
VBN_BAR    = 1.05
SINK_Y     = 6.5             # centre line of the sink row
CASC_TAP   = 11.7
CASC_Y     = 16.47           # centre line of the cascode row
VBNC_BAR   = 20.74
WELL_TAP   = 21.6
VBPC_BAR   = 22.34
PMOS_Y     = 28.14           # centre line of the PMOS row
VBP_BAR    = 33.84
WELL_TOP   = 34.5

IBIAS_Y    = 18.6            # met2 line from the cascode drain to the resistor
CASC_X     = 25.09           # left end of the cascode row, centred on the sinks
PMOS_X     = 23.99           # left end of the PMOS row, VBP drains in line
START_X    = 22.5            # start-up device
DIODE_X    = 36.5            # VBNC diode

RES_X      = -3.0
RES_L      = 10.0
RES_Y      = IBIAS_Y - RES_L / 2 - 1.0   # upper head on the IBIAS line

# Sink row left to right, every strip its own diffusion with the source on
# the left. The 9.5 um reference sits between the two PMOS reference units,
# and the PMOS cascode gate unit takes the last place before the dummy.
SINK_ROW = [("dummy", 4.0), ("N1", 4.0), ("N0", 9.5), ("N1", 4.0), ("N3", 4.0), ("dummy", 4.0)]
SINK_BUS = {"N1": 5.2, "N0": 6.5, "N3": 7.8}

# Cascode row left to right: (name, width, source stack, drain stack).
# Sources drop on met3 to the sink buses, drains climb on met3 to the PMOS
# row, and the input cascode's drain leaves on the IBIAS line.
CASC_ROW = [("dummy", 5.71, None, None),
            ("N1", 5.71, 16.0, 14.5),
            ("N0", 7.14, 13.3, IBIAS_Y),
            ("N3", 2.86, 15.6, 17.3),
            ("dummy", 2.86, None, None)]


#------------------------------------------------------------------------------
# small helpers
#------------------------------------------------------------------------------
def tap_line(pen, kind, x1, x2, y, rail_x1, rail_x2):
    """Tap strip at y with met1 along it from rail_x1 to rail_x2."""
    pen.tap(kind, x1, y, x2, y + 0.34)
    x = x1 + 0.3
    while x < x2 - 0.3:
        pen.square("mcon", x, y + 0.17, 0.17)
        x += 0.68
    pen.box("m1", rail_x1, y - 0.03, rail_x2, y + 0.37)


def m1_column(pen, x, y1, y2):
    """Mcons up a contact column with met1 over them, no via."""
    count = int((y2 - y1 - 0.6) / 0.5) + 1
    first = (y1 + y2) / 2 - (count - 1) * 0.25
    for k in range(count):
        pen.square("mcon", x, first + 0.5 * k, 0.17)
    pen.box("m1", x - 0.145, first - 0.145, x + 0.145, first + 0.5 * (count - 1) + 0.145)


def track(pen, x, y1, y2):
    pen.box("m3", x - TRACK / 2, min(y1, y2), x + TRACK / 2, max(y1, y2))


def extend_gates(pen, gates, y_from, y_to):
    """Poly from each gate's own diffusion edge to the common edge of its bar."""
    for (x1, x2), y in zip(gates, y_from):
        if abs(y - y_to) > 1e-6:
            pen.box("poly", x1, y, x2, y_to)


#------------------------------------------------------------------------------
# res_high_po_0p35, as the kit's generator draws it
#------------------------------------------------------------------------------
def high_poly_narrow(pen, xc, yc, length):
    """0.35 um P+ poly resistor along y, one 0.19 x 2 um contact a head.

    Returns the met1 extents (y1, y2) of the lower and upper heads.
    """
    half = 0.175
    end = length / 2 + 2.08
    pen.box("poly", xc - half, yc - end, xc + half, yc + end)
    pen.box("rbody", xc - half, yc - length / 2, xc + half, yc + length / 2)

    # Magic grows the implant marker to its 1.27 um minimum width.
    pen.box("rpm", xc - 0.635, yc - end - 0.2, xc + 0.635, yc + end + 0.2)
    pen.box("psdm", xc - 0.285, yc - end - 0.11, xc + 0.285, yc + end + 0.11)
    pen.box("npc", xc - 0.27, yc - end - 0.095, xc + 0.27, yc + end + 0.095)
    heads = []
    for sign in (-1, 1):
        inner = yc + sign * length / 2
        pen.box("licon", xc - 0.095, inner, xc + 0.095, inner + sign * 2.0)
        pen.box("li", xc - half, inner - sign * 0.08, xc + half, yc + sign * end)
        for k in range(6):
            pen.square("mcon", xc, inner + sign * (0.095 + 0.36 * k), 0.17)
        y1, y2 = inner - sign * 0.055, yc + sign * (end - 0.03)
        pen.box("m1", xc - 0.125, y1, xc + 0.125, y2)
        heads.append((min(y1, y2), max(y1, y2)))
    return heads


#------------------------------------------------------------------------------
# NMOS rows
#------------------------------------------------------------------------------
def sink_row(pen):
    """Sinks of length 9 on one VBN bar, dummies at both ends."""
    tap_line(pen, "p", -0.8, WIDTH + 0.8, SINK_TAP, -0.8, RIGHT_RAIL + 0.3)
    x = 0.0
    gates, bottoms, drains = [], [], {}
    for name, width in SINK_ROW:
        yd = SINK_Y - width / 2
        if name == "dummy":
            mos = dummy(pen, x, yd, width, SINK_L, "n", SINK_TAP)
        else:
            mos = pen.mos(x, yd, width, [SINK_L], "n", implant=False)
            li_drop(pen, mos.contacts[0], SINK_TAP + 0.17, yd + 1.0)
            strap(pen, mos.contacts[1], yd, yd + width, SINK_BUS[name])
            drains.setdefault(name, []).append(mos.contacts[1])
            gates.append(mos.gates[0])
            bottoms.append(yd)
        x = mos.contacts[-1] + 0.145 + STRIP_GAP
    pen.box("nsdm", -0.125, SINK_Y - 4.75 - 0.125, WIDTH + 0.125, SINK_Y + 4.75 + 0.125)

    low = min(bottoms)
    extend_gates(pen, gates, bottoms, low)
    gate_bar(pen, gates, low, VBN_BAR, "VBN")
    return drains


def cascode_row(pen):
    """NMOS cascodes on one VBNC bar above them, dummies at both ends."""
    x = CASC_X
    gates, tops, stacks = [], [], {}
    for name, width, source_y, drain_y in CASC_ROW:
        yd = CASC_Y - width / 2
        if name == "dummy":
            mos = dummy(pen, x, yd, width, CASC_L, "n", CASC_TAP)
        else:
            mos = pen.mos(x, yd, width, [CASC_L], "n", implant=False)
            strap(pen, mos.contacts[0], yd, yd + width, source_y)
            strap(pen, mos.contacts[1], yd, yd + width, drain_y)
            stacks[name] = ((mos.contacts[0], source_y), (mos.contacts[1], drain_y))
            gates.append(mos.gates[0])
            tops.append(yd + width)
        x = mos.contacts[-1] + 0.145 + STRIP_GAP
    return gates, tops, stacks


def start_up(pen):
    """XMS beside the cascode row, gate on the IBIAS line below it."""
    yd = VBNC_BAR - 1.34
    mos = pen.mos(START_X, yd, 0.42, [1.0], "n", implant=False)
    x_pad = pen.gate_pad(mos.gates[0], yd, IBIAS_Y)
    pen.stack(x_pad, IBIAS_Y, "li", "m2")
    li_drop(pen, mos.contacts[0], yd + 0.1, WELL_TAP + 0.17)
    li_drop(pen, mos.contacts[1], yd + 0.1, VBNC_BAR + 0.085)
    pen.square("mcon", mos.contacts[1], VBNC_BAR, 0.17)
    return mos


def vbnc_diode(pen):
    """XMN2 under the VBNC bar, drain up to it and source down to the tap."""
    yd = VBNC_BAR - 1.54
    mos = pen.mos(DIODE_X, yd, 0.6, [8.0], "n", implant=False)
    li_drop(pen, mos.contacts[0], yd + 0.1, VBNC_BAR + 0.085)
    pen.square("mcon", mos.contacts[0], VBNC_BAR, 0.17)
    li_drop(pen, mos.contacts[1], CASC_TAP + 0.17, yd + 0.5)
    return mos, yd + 0.6


#------------------------------------------------------------------------------
# PMOS row
#------------------------------------------------------------------------------
def pmos_row(pen):
    """Tail and cascode-gate units with their low-Vt cascodes, one strip each.

    The units face the dummies and the cascodes face each other, so both
    cascodes share one low-Vt marker.
    """
    x = PMOS_X
    parts = {}
    for name, width, lengths in [("dummy", 10.0, None),
                                 ("tail", 10.0, [UNIT_L, PCASC_L]),
                                 ("gate", 2.5, [PCASC_L, UNIT_L]),
                                 ("dummy", 2.5, None),
                                 ("diode", 1.0, [2.0])]:
        yd = PMOS_Y - width / 2
        if name == "dummy":
            mos = dummy(pen, x, yd, width, UNIT_L, "p", WELL_TAP)
        else:
            mos = pen.mos(x, yd, width, lengths, "p", implant=False, shared=PSHARED)
            parts[name] = mos
        x = mos.contacts[-1] + 0.145 + STRIP_GAP
    right = x - STRIP_GAP
    pen.box("psdm", PMOS_X - 0.125, PMOS_Y - 5.125, right + 0.125, PMOS_Y + 5.125)
    tail, gate, diode = parts["tail"], parts["gate"], parts["diode"]

    # sources to the well tap
    for mos, index in ((tail, 0), (gate, 2), (diode, 0)):
        li_drop(pen, mos.contacts[index], WELL_TAP + 0.17, mos.y1 + 1.0)

    # low-Vt markers
    pen.box("lvtn", tail.gates[1][0] - 0.3, tail.y1 - 0.3, gate.gates[0][1] + 0.3, tail.y2 + 0.3)
    pen.box("lvtn", diode.contacts[0] - 0.445, diode.y1 - 0.3, diode.contacts[1] + 0.445, diode.y2 + 0.3)

    # cascode gates and the diode on VBPC below
    cascodes = [tail.gates[1], gate.gates[0]]
    extend_gates(pen, cascodes, [tail.y1, gate.y1], tail.y1)
    gate_bar(pen, cascodes, tail.y1, VBPC_BAR, "VBPC")
    gate_bar(pen, diode.gates, diode.y1, VBPC_BAR)
    x_drain = diode.contacts[1]
    m1_column(pen, x_drain, diode.y1, diode.y2)
    pen.box("m1", x_drain - 0.145, VBPC_BAR, x_drain + 0.145, diode.y2 - 0.2)
    pen.box("m1", cascodes[0][0], VBPC_BAR - 0.2, x_drain + 0.145, VBPC_BAR + 0.2)

    # unit gates on VBP above, the tail cascode's drain up to them
    units = [tail.gates[0], gate.gates[1]]
    extend_gates(pen, units, [tail.y2, gate.y2], tail.y2)
    gate_bar(pen, units, tail.y2, VBP_BAR, "VBP")
    strap(pen, tail.contacts[2], tail.y1, tail.y2, tail.y1 + 0.86)
    pen.box("m1", tail.contacts[2] - 0.145, tail.y2 - 0.5, tail.contacts[2] + 0.145, VBP_BAR)

    # cascode-gate unit's drain, VBNC
    strap(pen, gate.contacts[0], gate.y1, gate.y2, PMOS_Y)
    return tail, gate, right


#------------------------------------------------------------------------------
# top cell
#------------------------------------------------------------------------------
def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rd_bias")
    pen = Pen(layout, top)

    # NMOS rows
    sink_drains = sink_row(pen)
    tap_line(pen, "p", -0.8, WIDTH + 0.8, CASC_TAP, -0.8, RIGHT_RAIL + 0.3)
    casc_gates, casc_tops, stacks = cascode_row(pen)
    xms = start_up(pen)
    xmn2, xmn2_top = vbnc_diode(pen)
    pen.box("nsdm", START_X - 0.125, CASC_Y - 3.57 - 0.125,
            xmn2.contacts[1] + 0.27, CASC_Y + 3.57 + 0.125)

    # VBNC bar over the cascodes and the diode, out to the start-up source
    gates = casc_gates + xmn2.gates
    tops = casc_tops + [xmn2_top]
    high = max(tops)
    extend_gates(pen, gates, tops, high)
    gate_bar(pen, gates, high, VBNC_BAR, "VBNC")
    pen.box("m1", xms.contacts[1] - 0.145, VBNC_BAR - 0.2, gates[0][0], VBNC_BAR + 0.2)

    # cascode sources down to the sink drains
    for net, ((xs, ys), _) in stacks.items():
        y_bus = SINK_BUS[net]
        pen.stack(xs, ys, "m2", "m3")
        pen.stack(xs, y_bus, "m2", "m3")
        track(pen, xs, ys, y_bus)
        xs_all = sink_drains[net] + [xs]
        pen.box("m2", min(xs_all) - 0.16, y_bus - BUS / 2, max(xs_all) + 0.16, y_bus + BUS / 2)

    # PMOS row in its own well, the tap reaching back to the start-up drain
    tail, gate, right = pmos_row(pen)
    tap_line(pen, "n", START_X - 0.2, right + 0.41, WELL_TAP, START_X - 0.2, right + 0.41)
    pen.box("nwell", START_X - 0.4, WELL_TAP - 0.2, right + 0.6, WELL_TOP)

    # cascode drains up to the PMOS row (VBP, VBPC) and the diode's drain
    # down to the VBNC bar
    (_, (x_vbp, y_vbp)) = stacks["N1"]
    pen.stack(x_vbp, y_vbp, "m2", "m3")
    pen.stack(x_vbp, tail.y1 + 0.86, "m2", "m3")
    track(pen, x_vbp, y_vbp, tail.y1 + 0.86)
    (_, (x_vbpc, y_vbpc)) = stacks["N3"]
    pen.stack(x_vbpc, y_vbpc, "m2", "m3")
    pen.stack(x_vbpc, VBPC_BAR, "m1", "m3")
    track(pen, x_vbpc, y_vbpc, VBPC_BAR)
    x_vbnc = gate.contacts[0]
    pen.stack(x_vbnc, PMOS_Y, "m2", "m3")
    pen.stack(x_vbnc, VBNC_BAR, "m1", "m3")
    track(pen, x_vbnc, VBNC_BAR, PMOS_Y)

    # input resistor, VBN head down to the sink bar and IBIAS head on the line
    lower, upper = high_poly_narrow(pen, RES_X, RES_Y, RES_L)
    pen.box("m1", RES_X - 0.15, VBN_BAR - 0.2, RES_X + 0.15, lower[0] + 0.5)
    pen.box("m1", RES_X - 0.15, VBN_BAR - 0.2, 10.6, VBN_BAR + 0.2)
    pen.stack(RES_X, IBIAS_Y, "m1", "m2")
    (_, (x_ibias, _)) = stacks["N0"]
    pen.box("m2", RES_X - 0.16, IBIAS_Y - BUS / 2, x_ibias + 0.16, IBIAS_Y + BUS / 2)

    # substrate taps joined at the right
    for y in (SINK_TAP, CASC_TAP):
        pen.stack(RIGHT_RAIL, y + 0.17, "m1", "m2")
    pen.box("m2", RIGHT_RAIL - 0.16, SINK_TAP, RIGHT_RAIL + 0.16, CASC_TAP + 0.34)
    pen.box("m1", -0.8, SINK_TAP - 0.2, RIGHT_RAIL + 0.3, SINK_TAP + 0.5)

    pen.text("m1", "VSS", -0.5, SINK_TAP + 0.15)
    pen.text("m1", "VDD", START_X, WELL_TAP + 0.17)
    pen.text("m2", "IBIAS", RES_X, IBIAS_Y)
    return layout


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rd_bias.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    build().write(output)
