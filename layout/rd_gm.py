#------------------------------------------------------------------------------
# rd_gm.py : layout of the PMOS input transconductor
#------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Pen, dummy, gate_bar, li_drop, snap, strap  # noqa: E402

#------------------------------------------------------------------------------
# floorplan in um
#------------------------------------------------------------------------------
WIDTH      = 68.14           # pair row, the widest
CENTRE     = WIDTH / 2
STRIP_GAP  = 0.6
BUS        = 1.0
ROW_PITCH  = 2.2             # NMOS row height above its diffusion width
LEFT_RAIL  = -1.5            # met2 supply straps at both sides
RIGHT_RAIL = WIDTH + 1.5
VBN_RAIL   = -2.6
VCTL_RAIL  = WIDTH + 2.6

SINK_W, SINK_L   = 4.0, 9.0
CASC_W, CASC_L   = 7.15, 1.0
PAIR_W, PAIR_L   = 25.0, 2.0
TAIL_W           = 10.0
RES_L            = 0.51    # 0.5 leaves Magic's xhrpoly 0.34 wide, under its 0.35 minimum

# Sink rows, bottom up, one letter a gate: A drains to DA, B to DB. Rows
# three and four are rows two and one turned end for end, so both sides
# share one centroid in x and in y. The last gate of every row is a trim
# unit on VCTL (A in rows one and four, B in two and three), so the trim
# units of both sides share one centroid, and so do the bias units.
SINK_ROWS = ["ABBAA", "BBAAB", "BAABB", "AABBA"]

# Pair strips left to right, each letter two fingers with their drain
# between them and the sources outside, d a dummy finger on VDD.
PAIR_STRIPS = ["d", "A", "BB", "AA", "BB", "AA", "BB", "A", "d"]

# One piece a side between dummies. Splitting a piece for a common centroid
# changes the W or L that LVS compares after merging.
RES_COLUMNS = ["d", "A", "B", "d"]
RES_PITCH   = 6.33


#------------------------------------------------------------------------------
# supply taps
#------------------------------------------------------------------------------
def tap_line(pen, kind, x1, x2, y):
    """Tap strip at y with met1 along it, out to the supply straps."""
    pen.tap(kind, x1, y, x2, y + 0.34)
    x = x1 + 0.3
    while x < x2 - 0.3:
        pen.square("mcon", x, y + 0.17, 0.17)
        x += 0.68
    pen.box("m1", LEFT_RAIL - 0.3, y - 0.03, RIGHT_RAIL + 0.3, y + 0.37)
    for xr in (LEFT_RAIL, RIGHT_RAIL):
        pen.stack(xr, y + 0.17, "m1", "m2")


#------------------------------------------------------------------------------
# NMOS rows
#------------------------------------------------------------------------------
def sink_row(pen, x0, yb, pattern, buses):
    """One row of sink fingers above its substrate tap and VBN bar, a dummy at each end."""
    tap_line(pen, "p", -0.8, WIDTH + 0.8, yb)
    yd = yb + 1.75
    left = dummy(pen, x0, yd, SINK_W, SINK_L, "n", yb)
    xa = left.contacts[-1] + 0.145 + STRIP_GAP
    mos = pen.mos(xa, yd, SINK_W, [SINK_L] * len(pattern), "n", implant=False)
    xr = mos.contacts[-1] + 0.145 + STRIP_GAP
    right = dummy(pen, xr, yd, SINK_W, SINK_L, "n", yb)
    x_end = right.contacts[-1] + 0.145
    pen.box("nsdm", x0 - 0.125, yd - 0.125, x_end + 0.125, yd + SINK_W + 0.125)

    # A contact between gates of the two sides is a source, and sources
    # alternate with drains along the strip.
    change = next(g for g in range(1, len(pattern)) if pattern[g] != pattern[g - 1])
    for c, x in enumerate(mos.contacts):
        if c % 2 == change % 2:
            li_drop(pen, x, yb + 0.17, yd + 1.0)
        else:
            net = "D" + pattern[min(c, len(pattern) - 1)]
            strap(pen, x, yd, yd + SINK_W, yd + buses[net])
    for net, offset in buses.items():
        pen.box("m2", xa, yd + offset - BUS / 2, xr - STRIP_GAP, yd + offset + BUS / 2)

    # bias gates to VBN on the left, the trim gate to VCTL on the right
    gate_bar(pen, mos.gates[:-1], yd, yb + 1.05)
    gate_bar(pen, mos.gates[-1:], yd, yb + 1.05)
    pen.box("npc", mos.gates[-2][1], yb + 0.7, mos.gates[-1][0], yb + 1.4)
    pen.box("m1", VBN_RAIL - 0.2, yb + 0.85, xa + 0.5, yb + 1.25)
    pen.stack(VBN_RAIL, yb + 1.05, "m1", "m2")
    pen.box("m1", mos.gates[-1][1] - 0.5, yb + 0.85, VCTL_RAIL + 0.2, yb + 1.25)
    pen.stack(VCTL_RAIL, yb + 1.05, "m1", "m2")
    return yd


def cascode_row(pen, yb):
    """NMOS cascodes, A and B strips in ABBA order, gates on one VBNC bar."""
    tap_line(pen, "p", -0.8, WIDTH + 0.8, yb)
    yd = yb + 1.75
    strips = ["A", "BB", "A"]
    length = sum(0.58 + 2 * len(s) * CASC_L + (2 * len(s) - 1) * 0.36 for s in strips)
    x = CENTRE - (length + 2 * STRIP_GAP) / 2
    buses = {"DA": 0.95, "DB": 2.55, "OUTP": 4.15, "OUTN": 5.75}
    gates = []
    for s in strips:
        side = s[0]
        mos = pen.mos(x, yd, CASC_W, [CASC_L] * 2 * len(s), "n", implant=False)
        for k, xc in enumerate(mos.contacts):
            net = ("D" + side) if k % 2 == 0 else ("OUTP" if side == "A" else "OUTN")
            strap(pen, xc, yd, yd + CASC_W, yd + buses[net])
        gates += mos.gates
        x = mos.contacts[-1] + 0.145 + STRIP_GAP
    x_low = CENTRE - (length + 2 * STRIP_GAP) / 2
    pen.box("nsdm", x_low - 0.125, yd - 0.125, x - STRIP_GAP + 0.125, yd + CASC_W + 0.125)
    for net, offset in buses.items():
        pen.box("m2", x_low, yd + offset - BUS / 2, x - STRIP_GAP, yd + offset + BUS / 2)
    gate_bar(pen, gates, yd, yb + 1.05, "VBNC")
    return yd, buses


#------------------------------------------------------------------------------
# PMOS rows
#------------------------------------------------------------------------------
def pair_row(pen, yn):
    """Input pair between its two well taps, INP bar below and INN bar above."""
    yd = yn + 1.75
    top = yd + PAIR_W
    x = 0.0
    buses = {"OUTP": 2.7, "OUTN": 5.2, "SA": 19.7, "SB": 22.2}
    a_gates, b_gates = [], []
    for s in PAIR_STRIPS:
        if s == "d":
            mos = dummy(pen, x, yd, PAIR_W, PAIR_L, "p", yn)
        else:
            mos = pen.mos(x, yd, PAIR_W, [PAIR_L] * 2 * len(s), "p", implant=False)
            side = s[0]
            for k, xc in enumerate(mos.contacts):
                net = ("S" + side) if k % 2 == 0 else ("OUTP" if side == "A" else "OUTN")
                strap(pen, xc, yd, top, yd + buses[net])
            (a_gates if side == "A" else b_gates).extend(mos.gates)
        x = mos.contacts[-1] + 0.145 + STRIP_GAP
    right = x - STRIP_GAP
    pen.box("psdm", -0.125, yd - 0.125, right + 0.125, top + 0.125)
    pen.box("lvtn", -0.3, yd - 0.3, right + 0.3, top + 0.3)
    for net, offset in buses.items():
        pen.box("m2", 0.29, yd + offset - BUS / 2, right - 0.29, yd + offset + BUS / 2)
    gate_bar(pen, b_gates, yd, yn + 1.05, "INP")
    gate_bar(pen, a_gates, top, top + 0.7, "INN")
    return yd, buses


def tail_row(pen, yb):
    """Eleven tail units with their cascodes in one strip, VBPC below, VBP above."""
    yd = yb + 1.2
    lengths = []
    for unit in range(11):
        lengths += [1.0, 0.5] if unit % 2 == 0 else [0.5, 1.0]
    mos = pen.mos(0.0, yd, TAIL_W, lengths, "p", implant=False, shared=0.6)
    buses = {"TAILM": 1.55, "TAIL": 6.25}
    for k, xc in enumerate(mos.contacts):
        net = ["VDD", "TAILM", "TAIL", "TAILM"][k % 4]
        if net == "VDD":
            li_drop(pen, xc, yd + 1.0, yd + TAIL_W + 1.5)
        else:
            strap(pen, xc, yd, yd + TAIL_W, yd + buses[net])
    right = mos.contacts[-1] + 0.145
    pen.box("psdm", -0.125, yd - 0.125, right + 0.125, yd + TAIL_W + 0.125)

    # The cascodes are low Vt, the bias units standard, so each low-Vt pair
    # gets its own marker half way across the wider shared contact.
    tail_gates, cascode_gates = [], []
    for g, gate in enumerate(mos.gates):
        (cascode_gates if lengths[g] == 0.5 else tail_gates).append(gate)
    for g in range(1, len(mos.gates), 4):
        x1, x2 = mos.gates[g][0] - 0.3, mos.gates[min(g + 1, len(mos.gates) - 1)][1] + 0.3
        pen.box("lvtn", x1, yd - 0.3, x2, yd + TAIL_W + 0.3)
    pen.box("m2", 0.29, yd + buses["TAILM"] - BUS / 2, right, yd + buses["TAILM"] + BUS / 2)
    gate_bar(pen, cascode_gates, yd, yb + 0.4, "VBPC")
    gate_bar(pen, tail_gates, yd + TAIL_W, yd + TAIL_W + 0.7, "VBP")
    return yd, yd + buses["TAIL"], right


def resistors(pen, x0, yc, tail_y):
    """Degeneration pieces, one a side between two dummies."""
    drops = {}
    tail_heads = []
    for k, side in enumerate(RES_COLUMNS):
        xc = x0 + 2.865 + k * RES_PITCH
        lower, upper = pen.high_poly(xc, yc, RES_L)
        if side == "d":
            pen.box("m1", xc - 2.845, lower[0], xc + 2.845, yc + 6.3)
            continue
        pen.stack(xc, tail_y, "m1", "m2")
        tail_heads.append(xc)
        drops["S" + side] = (xc, snap((lower[0] + lower[1]) / 2))
    pen.box("m2", 0.29, tail_y - BUS / 2, max(tail_heads) + 0.3, tail_y + BUS / 2)

    # One implant and marker set over the block, as separate ones would sit
    # closer than their spacing rules allow.
    x_end = x0 + (len(RES_COLUMNS) - 1) * RES_PITCH + 5.73
    y1, y2 = yc - RES_L / 2 - 2.08, yc + RES_L / 2 + 2.08
    pen.box("rpm", x0 - 0.2, y1 - 0.2, x_end + 0.2, y2 + 0.2)
    pen.box("psdm", x0 - 0.11, y1 - 0.11, x_end + 0.11, y2 + 0.11)
    pen.box("npc", x0 - 0.095, y1 - 0.095, x_end + 0.095, y2 + 0.095)
    return drops


#------------------------------------------------------------------------------
# top cell
#------------------------------------------------------------------------------
def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rd_gm")
    pen = Pen(layout, top)

    # NMOS sinks and cascodes
    sink_x = CENTRE - (7 * SINK_L + 4 * 0.36 + 6 * 0.29 + 2 * STRIP_GAP) / 2
    sink_buses = {"DA": 1.2, "DB": 2.8}
    yb = 0.0
    sink_tops = []
    for pattern in SINK_ROWS:
        sink_tops.append(sink_row(pen, sink_x, yb, pattern, sink_buses))
        yb += SINK_W + ROW_PITCH
    casc_y, casc_buses = cascode_row(pen, yb)
    nmos_top = casc_y + CASC_W

    # sink drains up to the cascode sources
    for net, x in (("DA", CENTRE - 1.0), ("DB", CENTRE + 1.0)):
        for yd in sink_tops:
            pen.stack(x, yd + sink_buses[net], "m2", "m3")
        pen.stack(x, casc_y + casc_buses[net], "m2", "m3")
        pen.box("m3", x - 0.25, sink_tops[0] + sink_buses["DA"] - 0.25,
                x + 0.25, casc_y + casc_buses["DB"] + 0.25)

    # PMOS rows in one well
    yn = nmos_top + 0.7
    tap_line(pen, "n", -0.3, WIDTH + 0.3, yn)
    pair_y, pair_buses = pair_row(pen, yn)
    ym = pair_y + PAIR_W + 1.45
    tap_line(pen, "n", -0.3, WIDTH + 0.3, ym)
    tail_y, tail_bus, tail_right = tail_row(pen, ym + 0.34)
    yt = tail_y + TAIL_W + 1.35
    tap_line(pen, "n", -0.3, WIDTH + 0.3, yt)
    pen.box("m1", LEFT_RAIL - 0.3, yt - 0.15, RIGHT_RAIL + 0.3, yt + 0.49)
    pen.box("nwell", -0.6, yn - 0.2, WIDTH + 0.6, yt + 0.55)

    # outputs from the cascode drains up to the pair drains
    for net, x in (("OUTP", CENTRE - 3.0), ("OUTN", CENTRE + 3.0)):
        pen.stack(x, casc_y + casc_buses[net], "m2", "m3")
        pen.stack(x, pair_y + pair_buses[net], "m2", "m3")
        pen.box("m3", x - 0.25, casc_y + casc_buses["OUTP"] - 0.25,
                x + 0.25, pair_y + pair_buses["OUTN"] + 0.25)
        pen.text("m3", net, x, casc_y + casc_buses["OUTP"])

    # degeneration beside the tail, sources down to the pair
    block = len(RES_COLUMNS) * RES_PITCH - 0.6
    res_x = snap((tail_right + 1.0 + WIDTH - block) / 2)
    drops = resistors(pen, res_x, tail_y + TAIL_W / 2, tail_bus)
    for net, (x, y) in drops.items():
        pen.stack(x, y, "m1", "m3")
        pen.stack(x, pair_y + pair_buses[net], "m2", "m3")
        pen.box("m3", x - 0.25, pair_y + pair_buses["SA"] - 0.25, x + 0.25, y + 0.25)

    # supply and bias straps
    pen.box("m2", LEFT_RAIL - 0.16, 0.0, LEFT_RAIL + 0.16, casc_y - 1.4)
    pen.box("m2", RIGHT_RAIL - 0.16, 0.0, RIGHT_RAIL + 0.16, casc_y - 1.4)
    pen.box("m2", LEFT_RAIL - 0.16, yn, LEFT_RAIL + 0.16, yt + 0.34)
    pen.box("m2", RIGHT_RAIL - 0.16, yn, RIGHT_RAIL + 0.16, yt + 0.34)
    pen.box("m2", VBN_RAIL - 0.16, 1.05, VBN_RAIL + 0.16, 1.05 + 3 * (SINK_W + ROW_PITCH))
    pen.box("m2", VCTL_RAIL - 0.16, 1.05, VCTL_RAIL + 0.16, 1.05 + 3 * (SINK_W + ROW_PITCH))
    pen.box("m1", LEFT_RAIL - 0.3, -0.2, RIGHT_RAIL + 0.3, 0.5)
    pen.text("m1", "VSS", LEFT_RAIL, 0.15)
    pen.text("m1", "VDD", LEFT_RAIL, yt + 0.17)
    pen.text("m2", "VBN", VBN_RAIL, 1.05)
    pen.text("m2", "VCTL", VCTL_RAIL, 1.05)
    return layout


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rd_gm.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    build().write(output)
