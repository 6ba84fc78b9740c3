#------------------------------------------------------------------------------
# rd_demod.py : layout of the reference logic and commutating switches
#------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Pen, dummy, li_drop  # noqa: E402

#------------------------------------------------------------------------------
# logic row in um
#------------------------------------------------------------------------------
SLOT        = 3.0
STRIP_X     = 0.9        # strip start within a slot
LEFT_PAD    = 0.45       # gate pad of the first gate, left of the strips
RIGHT_PAD   = 2.55       # gate pad of the second gate, right of the strips
VSS_RAIL    = (0.0, 0.5)
PTAP        = (0.08, 0.42)
N_Y         = 1.0
N_MID       = 1.21
PAD_Y       = 1.95
P_Y         = 2.5
P_MID       = 2.92
NTAP        = (3.84, 4.18)
VDD_RAIL    = (3.76, 4.26)
WELL        = (2.32, 4.36)

# Slots left to right: kind, output, inputs. A NAND's first input drives the
# NMOS next to ground and its second the NMOS next to the output, as in the
# schematic's series stacks.
SLOTS = [
    ("inv",  "SELN", ["SEL"]),
    ("nand", "R45N", ["SEL", "REF45"]),
    ("nand", "R0N",  ["SELN", "REF0"]),
    ("nand", "REFS", ["R0N", "R45N"]),
    ("nand", "X1",   ["SWAP", "REFS"]),
    ("nand", "X2",   ["X1", "REFS"]),
    ("nand", "X3",   ["X1", "SWAP"]),
    ("nand", "Q",    ["X3", "X2"]),
    ("inv",  "QN",   ["Q"]),
    ("nand", "GA",   ["GBD", "QN"]),
    ("slow", "GAX",  ["GA"]),
    ("slow", "GAD",  ["GAX"]),
    ("nand", "GB",   ["GAD", "Q"]),
    ("slow", "GBX",  ["GB"]),
    ("slow", "GBD",  ["GBX"]),
]
WIDTH       = len(SLOTS) * SLOT

#------------------------------------------------------------------------------
# track channel above the VDD rail
#------------------------------------------------------------------------------
TRACK_BASE  = 5.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4

# Bottom up. GA and GB take the top rows so that their feeds rise to the
# switches without crossing another track on the same metal.
TRACKS = ["SEL", "SELN", "REF45", "REF0", "R45N", "R0N", "REFS", "SWAP", "X1", "X2",
          "X3", "Q", "QN", "GBD", "GAD", "GAX", "GBX", "GA", "GB"]


def track_y(net):
    return TRACK_BASE + TRACKS.index(net) * TRACK_PITCH


#------------------------------------------------------------------------------
# switch block in um
#------------------------------------------------------------------------------
AXIS        = 34.0                         # mirror line, over slot 11
WALL_Y      = track_y("GB") + 0.8          # grounded m2 and m3 wall above the tracks
SW_TAP      = WALL_Y + 0.4
SW_Y        = SW_TAP + 3.0                 # switch diffusion
SW_W        = 0.42
SW_L        = 0.15
SW_TOP      = SW_Y + SW_W
SW_MID      = SW_Y + SW_W / 2
GA_BAR      = SW_Y - 1.65
GB_BAR      = SW_Y - 0.55
STUB_TOP    = SW_TOP + 1.0                 # end of the IA and IB stubs
SHIELD_LOW  = SW_TOP + 1.5
OUTP_BUS    = SW_TOP + 2.3
OUTN_BUS    = SW_TOP + 3.1
SHIELD_HIGH = SW_TOP + 3.9
SIDE        = 3.3                          # side walls, either side of the axis
STRIP_GAP   = 0.4                          # half the space between the two strips
STRIP       = 1.24                         # two minimum gates and three contacts
DUMMY       = 0.73
DUMMY_GAP   = 0.35


#------------------------------------------------------------------------------
# logic slot: NMOS below, PMOS above, gate pads between
#------------------------------------------------------------------------------
def draw_slot(pen, x0, kind, output, inputs):
    """One gate of minimum devices, returns its pins as (x, y, layer, net)."""
    lengths = {"inv": [0.15], "slow": [1.0], "nand": [0.15, 0.15]}[kind]
    lower = pen.mos(x0 + STRIP_X, N_Y, 0.42, lengths, "n", implant=False)
    upper = pen.mos(x0 + STRIP_X, P_Y, 0.84, lengths, "p", implant=False)
    for x1, x2 in lower.gates:
        pen.box("poly", x1, lower.y2, x2, upper.y1)

    # gate pads, one each side of the strips
    pins = []
    pen.gate_pad(lower.gates[0], lower.y2, PAD_Y, x0 + LEFT_PAD)
    pins.append((x0 + LEFT_PAD, PAD_Y, "li", inputs[0]))
    if kind == "nand":
        pen.gate_pad(lower.gates[1], lower.y2, PAD_Y, x0 + RIGHT_PAD)
        pins.append((x0 + RIGHT_PAD, PAD_Y, "li", inputs[1]))

    # sources to the rails
    li_drop(pen, lower.contacts[0], sum(PTAP) / 2, N_MID)
    for x in upper.contacts[0::2]:
        li_drop(pen, x, P_MID, sum(NTAP) / 2)

    # drains joined on met1, the PMOS one in the strip's middle
    x_out = upper.contacts[1]
    x_low = lower.contacts[-1]
    pen.square("mcon", x_out, P_MID, 0.17)
    pen.square("mcon", x_low, N_MID, 0.17)
    pen.box("m1", x_out - 0.13, N_MID - 0.145, x_out + 0.13, P_MID + 0.145)
    pen.box("m1", x_out - 0.13, N_MID - 0.145, x_low + 0.145, N_MID + 0.145)
    pins.append((x_out, PAD_Y, "m1", output))
    return pins


def stub(pen, x, y, layer, net):
    """Up from a pin to m2, m2 to the net's track, via2 onto it."""
    yt = track_y(net)
    pen.stack(x, y, layer, "m2")
    pen.box("m2", x - 0.16, y, x + 0.16, yt)
    pen.square("via2", x, yt, 0.2)
    pen.square("m2", x, yt, 0.37)


#------------------------------------------------------------------------------
# commutating switches, mirrored about AXIS
#------------------------------------------------------------------------------
def axis_bar(pen, gates, y_bar):
    """Two gates joined by a poly bar below the strips, contacted on the axis only."""
    for x1, x2 in gates:
        pen.box("poly", x1, y_bar, x2, SW_Y)
    x_low, x_high = gates[0][0], gates[-1][1]
    pen.box("poly", x_low, y_bar - 0.25, x_high, y_bar + 0.25)
    pen.square("licon", AXIS, y_bar, 0.17)
    pen.square("npc", AXIS, y_bar, 0.37)
    pen.box("li", AXIS - 0.125, y_bar - 0.185, AXIS + 0.125, y_bar + 0.185)


def draw_switches(pen):
    # Left strip OUTP GA IA GB OUTN, right strip its mirror OUTP GB IB GA
    # OUTN, so GA and GB each straddle the axis and IA faces the same gates
    # as IB.
    left = pen.mos(AXIS - STRIP_GAP - STRIP, SW_Y, SW_W, [SW_L, SW_L], "n", implant=False)
    right = pen.mos(AXIS + STRIP_GAP, SW_Y, SW_W, [SW_L, SW_L], "n", implant=False)

    # Tied-off dummies at both ends. A minimum gate is narrower than its
    # tie contact, so each gets a poly pad and npc around the contact.
    extent = STRIP_GAP + STRIP + DUMMY_GAP + DUMMY
    for x in (AXIS - extent, AXIS + extent - DUMMY):
        mos = dummy(pen, x, SW_Y, SW_W, SW_L, "n", SW_TAP)
        x_gate = sum(mos.gates[0]) / 2
        pen.box("poly", x_gate - 0.135, SW_TAP + 0.885, x_gate + 0.135, SW_TAP + 1.215)
        pen.square("npc", x_gate, SW_TAP + 1.05, 0.37)
    pen.box("nsdm", AXIS - extent - 0.125, SW_Y - 0.125, AXIS + extent + 0.125, SW_TOP + 0.125)
    pen.box("lvtn", AXIS - extent - 0.3, SW_Y - 0.3, AXIS + extent + 0.3, SW_TOP + 0.3)
    pen.tap("p", AXIS - extent - 0.3, SW_TAP, AXIS + extent + 0.3, SW_TAP + 0.34)

    # Gate bars below the strips, GB on the inner gates nearest the
    # diffusion, GA on the outer gates further down. Each bar is fed at
    # the axis, GA on m2 and GB on m3 above it.
    axis_bar(pen, [left.gates[1], right.gates[0]], GB_BAR)
    axis_bar(pen, [left.gates[0], right.gates[1]], GA_BAR)
    pen.stack(AXIS, GA_BAR, "li", "m2")
    pen.stack(AXIS, GB_BAR, "li", "m3")

    # Contacts rise on met1, and IA and IB stop short of the lower shield.
    # The OUTP bus lies below the OUTN bus, the one departure from the
    # mirror, so all four output verticals run up to the OUTN bus and each
    # output crosses the other's bus once.
    nets = {"IA": left.contacts[1], "IB": right.contacts[1]}
    for net, x in nets.items():
        pen.square("mcon", x, SW_MID, 0.17)
        pen.box("m1", x - 0.13, SW_MID - 0.145, x + 0.13, STUB_TOP)
        pen.text("m1", net, x, STUB_TOP - 0.2)
    buses = {"OUTP": (OUTP_BUS, [left.contacts[0], right.contacts[0]]),
             "OUTN": (OUTN_BUS, [left.contacts[2], right.contacts[2]])}
    for net, (y, xs) in buses.items():
        for x in xs:
            pen.square("mcon", x, SW_MID, 0.17)
            pen.box("m1", x - 0.13, SW_MID - 0.145, x + 0.13, OUTN_BUS + 0.16)
            pen.stack(x, y, "m1", "m2")
        pen.box("m2", xs[0] - 0.16, y - 0.16, xs[1] + 0.16, y + 0.16)
        pen.text("m2", net, (xs[0] + xs[1]) / 2, y)

    # grounded walls around the block
    for y in (SHIELD_LOW, SHIELD_HIGH):
        pen.box("m2", AXIS - SIDE - 0.2, y - 0.2, AXIS + SIDE + 0.2, y + 0.2)
    for x in (AXIS - SIDE, AXIS + SIDE):
        pen.box("m2", x - 0.2, WALL_Y - 0.2, x + 0.2, SHIELD_HIGH + 0.2)
        pen.stack(x, SW_TAP + 0.17, "m1", "m2")


#------------------------------------------------------------------------------
# top cell
#------------------------------------------------------------------------------
def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rd_demod")
    pen = Pen(layout, top)

    # logic slots and their stubs
    spans = {}
    for index, (kind, output, inputs) in enumerate(SLOTS):
        for x, y, layer, net in draw_slot(pen, index * SLOT, kind, output, inputs):
            stub(pen, x, y, layer, net)
            spans.setdefault(net, []).append(x)

    # implants, well, taps and rails
    row_end = WIDTH - SLOT + STRIP_X + 1.58     # long-gate strip in the last slot
    pen.box("nsdm", STRIP_X - 0.125, N_Y - 0.125, row_end + 0.125, N_Y + 0.42 + 0.125)
    pen.box("psdm", STRIP_X - 0.125, P_Y - 0.125, row_end + 0.125, P_Y + 0.84 + 0.125)
    pen.box("nwell", -0.35, WELL[0], WIDTH + 0.35, WELL[1])
    pen.tap("p", -0.17, PTAP[0], WIDTH + 0.17, PTAP[1])
    pen.tap("n", -0.17, NTAP[0], WIDTH + 0.17, NTAP[1])
    for x in [0.34 + 0.68 * k for k in range(int(WIDTH / 0.68))]:
        pen.square("mcon", x, sum(PTAP) / 2, 0.17)
        pen.square("mcon", x, sum(NTAP) / 2, 0.17)
    pen.box("m1", -1.5, VSS_RAIL[0], WIDTH + 1.5, VSS_RAIL[1])
    pen.box("m1", -1.5, VDD_RAIL[0], WIDTH + 1.5, VDD_RAIL[1])

    # tracks, GA and GB out to the axis
    spans["GA"].append(AXIS)
    spans["GB"].append(AXIS)
    for net, xs in spans.items():
        y = track_y(net)
        x1, x2 = min(xs) - 0.3, max(xs) + 0.3
        pen.box("m3", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)
        pen.text("m3", net, x1 + 0.2, y)

    # switches and their feeds
    draw_switches(pen)
    pen.square("via2", AXIS, track_y("GA"), 0.2)
    pen.square("m2", AXIS, track_y("GA"), 0.37)
    pen.box("m2", AXIS - 0.16, track_y("GA"), AXIS + 0.16, GA_BAR)
    pen.box("m3", AXIS - 0.2, track_y("GB"), AXIS + 0.2, GB_BAR)

    # The wall between the tracks and the switches is broken only where the
    # GA and GB feeds pass, on the axis.
    pen.box("m1", -1.5, SW_TAP - 0.08, WIDTH + 1.5, SW_TAP + 0.42)
    for layer, gap in (("m2", 0.5), ("m3", 0.55)):
        pen.box(layer, -1.2, WALL_Y - 0.2, AXIS - gap, WALL_Y + 0.2)
        pen.box(layer, AXIS + gap, WALL_Y - 0.2, WIDTH + 1.2, WALL_Y + 0.2)

    # ground straps at both ends join the logic rail to the wall and the
    # switch block's tap
    for x in (-1.0, WIDTH + 1.0):
        pen.box("m2", x - 0.2, sum(VSS_RAIL) / 2, x + 0.2, SW_TAP + 0.17)
        pen.stack(x, sum(VSS_RAIL) / 2, "m1", "m2")
        pen.stack(x, SW_TAP + 0.17, "m1", "m2")
        pen.square("via2", x, WALL_Y, 0.2)
    k = 0
    while 0.34 + 0.68 * k < SIDE - 0.4:
        for sign in (-1, 1):
            pen.square("mcon", AXIS + sign * (0.34 + 0.68 * k), SW_TAP + 0.17, 0.17)
        k += 1

    pen.text("m1", "VSS", -1.3, sum(VSS_RAIL) / 2)
    pen.text("m1", "VDD", -1.3, sum(VDD_RAIL) / 2)
    return layout


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rd_demod.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    build().write(output)
