#------------------------------------------------------------------------------
# rd_cco_pair.py : layout of the two ring oscillators, side by side
#------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Pen  # noqa: E402

SLOT = 7.06

# Slot order along x. Ring A fills the left half and ring B, mirrored, the
# right half, so every device of one ring has a mirror image in the other
# about the centre. The two mirror slots meet at the centre, which keeps the
# full-swing nets of each ring at least a slot away from the other ring.
ORDER = ["A0", "A1", "A2", "AM", "BM", "B2", "B1", "B0"]

#------------------------------------------------------------------------------
# rows in um
#------------------------------------------------------------------------------
VSS_RAIL  = (0.0, 0.5)
PTAP      = (0.08, 0.42)
N_BOTTOM  = 0.9       # wide sink and mirror units
N_SMALL   = 2.48      # inverters, top-aligned with the sinks
N_TOP     = 2.9
N_CONTACT = 2.69      # contact row of the small NMOS
PAD_ROW   = 3.3
P_BOTTOM  = 3.85
P_CONTACT = 4.06      # contact row of the small PMOS
P_PAD_ROW = 5.3
NTAP      = (5.85, 6.19)
VDD_RAIL  = (5.77, 6.27)
WELL      = (3.67, 6.37)
CAP       = (-3.7, 0.15)
PLATE     = (-4.0, 0.9)

TRACK_WIDTH = 0.4
TRACK_PITCH = 0.7

# Track roles above the VDD rail, bottom up, with a grounded shield on both
# sides of every one. Each ring has its own tracks over its own half, and a
# grounded met3 wall at the centre closes the rows between the halves, so no
# stub of one ring crosses or runs beside a track of the other. The input
# tracks are lowest because only the taps' stubs then cross them.
TRACKS = ["I", "PB", "OSC0", "OSC1", "OSC2"]


def track_y(index):
    """Centre of track row index, shields on even rows and signals on odd ones."""
    return VDD_RAIL[1] + 0.3 + TRACK_WIDTH / 2 + index * TRACK_PITCH


def track_row(net):
    """Signal row of a net such as IA, PBB or OSCA1."""
    role = "OSC" + net[-1] if net.startswith("OSC") else net[:-1]
    return 2 * TRACKS.index(role) + 1


#------------------------------------------------------------------------------
# one stage: starved inverter, ramp capacitor, two squaring inverters
#------------------------------------------------------------------------------
# stub starts in stage coordinates: (x, y, role)
STAGE_STUBS = [(1.11, PAD_ROW, "I"), (1.91, P_PAD_ROW, "PB"), (2.99, PAD_ROW, "IN"), (6.345, PAD_ROW, "OUT")]


def draw_stage(pen):
    # sink and source mirrors
    sink = pen.mos(0.57, N_BOTTOM, 2.0, [1.0], "n", implant=False)
    source = pen.mos(0.57, P_BOTTOM, 1.0, [1.3], "p", implant=False)

    # starved inverter and the two squaring inverters, gates shared top to bottom
    columns = []
    for x, length, wp in [(2.95, 0.15, 0.42), (4.18, 0.5, 0.42), (5.76, 0.15, 0.84)]:
        lower = pen.mos(x, N_SMALL, 0.42, [length], "n", implant=False)
        upper = pen.mos(x, P_BOTTOM, wp, [length], "p", implant=False)
        gate = lower.gates[0]
        pen.box("poly", gate[0], N_TOP, gate[1], P_BOTTOM)
        columns.append((lower, upper))

    # implants
    pen.box("nsdm", 0.295, N_BOTTOM - 0.125, SLOT - 0.295, N_TOP + 0.125)
    pen.box("psdm", 0.295, P_BOTTOM - 0.125, SLOT - 0.295, P_BOTTOM + 1.125)

    # gate contacts
    pen.gate_pad(sink.gates[0], N_TOP, PAD_ROW, 1.11)
    pen.gate_pad(source.gates[0], source.y2, P_PAD_ROW, 1.91)
    pen.gate_pad(columns[0][0].gates[0], N_TOP, PAD_ROW, 2.99)
    pen.gate_pad(columns[1][0].gates[0], N_TOP, PAD_ROW, 4.65)
    pen.gate_pad(columns[2][0].gates[0], N_TOP, PAD_ROW, 5.80)
    for x, y in [(1.11, PAD_ROW), (1.91, P_PAD_ROW), (2.99, PAD_ROW)]:
        pen.stack(x, y, "li", "m1")

    # sources to the rails
    for lower, upper in columns[1:] + [(sink, source)]:
        x = lower.contacts[0]
        pen.box("li", x - 0.085, PTAP[1], x + 0.085, (lower.y1 + lower.y2) / 2)
        pen.box("li", x - 0.085, (upper.y1 + upper.y2) / 2, x + 0.085, NTAP[0])

    # mirror drains to the starved inverter (SN and SP)
    lower, upper = columns[0]
    pen.box("li", sink.contacts[1] - 0.085, 2.52, lower.contacts[0] + 0.085, 2.86)
    pen.box("li", source.contacts[1] - 0.085, 3.89, upper.contacts[0] + 0.085, 4.23)

    # drains N, M and OUT, each down to the next column's gate
    for index, (lower, upper) in enumerate(columns):
        x = lower.contacts[1]
        y_top = P_CONTACT + (0.04 if index == 2 else 0.0)
        pen.square("mcon", x, N_CONTACT, 0.17)
        pen.square("mcon", x, y_top, 0.17)
        pen.box("m1", x - 0.13, N_CONTACT - 0.145, x + 0.13, y_top + 0.145)
    n_x, m_x = columns[0][0].contacts[1], columns[1][0].contacts[1]
    pen.square("mcon", 4.65, PAD_ROW, 0.17)
    pen.box("m1", n_x - 0.13, PAD_ROW - 0.13, 4.65 + 0.145, PAD_ROW + 0.13)
    pen.square("mcon", 5.80, PAD_ROW, 0.17)
    pen.box("m1", m_x - 0.13, PAD_ROW - 0.13, 5.80 + 0.145, PAD_ROW + 0.13)

    # ramp capacitor, its top plate up to N
    pen.mim(SLOT / 2, (CAP[0] + CAP[1]) / 2, 3.85, 3.85)
    pen.stack(n_x, PAD_ROW, "m1", "m4")
    pen.box("m4", n_x - 0.25, CAP[1] - 0.35, n_x + 0.25, PAD_ROW + 0.25)


#------------------------------------------------------------------------------
# input diode and PMOS bias mirror of one ring
#------------------------------------------------------------------------------
MIRROR_STUBS = [(1.45, PAD_ROW, "I"), (4.175, 2.75, "PB")]


def draw_mirror(pen):
    # The bias unit sits between the two diode units, on their centroid.
    first = pen.mos(0.66, N_BOTTOM, 2.0, [1.0], "n", implant=False)
    bias = pen.mos(2.74, N_BOTTOM, 2.0, [1.0], "n", implant=False)
    second = pen.mos(4.82, N_BOTTOM, 2.0, [1.0], "n", implant=False)
    diode = pen.mos(2.74, P_BOTTOM, 1.0, [1.0], "p", implant=False)
    pen.box("nsdm", 0.295, N_BOTTOM - 0.125, SLOT - 0.295, N_TOP + 0.125)
    pen.box("psdm", 0.295, P_BOTTOM - 0.125, SLOT - 0.295, P_BOTTOM + 1.125)

    # sources to the rails
    for x in [first.contacts[1], bias.contacts[0], second.contacts[0]]:
        pen.box("li", x - 0.085, PTAP[1], x + 0.085, N_TOP - 1.0)
    x = diode.contacts[0]
    pen.box("li", x - 0.085, diode.y1 + 0.5, x + 0.085, NTAP[0])

    # diode drains and all three gates on one bar (I)
    for unit in [first, bias, second]:
        x = pen.gate_pad(unit.gates[0], N_TOP, PAD_ROW)
        pen.square("mcon", x, PAD_ROW, 0.17)
    for x in [first.contacts[0], second.contacts[1]]:
        pen.square("mcon", x, 2.75, 0.17)
        pen.box("m1", x - 0.13, 2.605, x + 0.13, PAD_ROW)
    pen.box("m1", first.contacts[0] - 0.13, PAD_ROW - 0.13, second.contacts[1] + 0.13, PAD_ROW + 0.13)

    # bias drain straight up to the PMOS diode (PB)
    x_gate = pen.gate_pad(diode.gates[0], diode.y2, P_PAD_ROW)
    pen.stack(bias.contacts[1], 2.75, "li", "m1")
    pen.stack(diode.contacts[1], 4.69, "li", "m2")
    pen.square("mcon", x_gate, P_PAD_ROW, 0.17)
    pen.box("m1", x_gate - 0.145, P_PAD_ROW - 0.16, diode.contacts[1] + 0.16, P_PAD_ROW + 0.16)
    pen.box("m1", diode.contacts[1] - 0.16, 4.69, diode.contacts[1] + 0.16, P_PAD_ROW)


#------------------------------------------------------------------------------
# dummy capacitor, both plates on VSS
#------------------------------------------------------------------------------
def draw_dummy(pen, xc, width):
    pen.mim(xc, (CAP[0] + CAP[1]) / 2, width, CAP[1] - CAP[0])
    pen.box("m4", xc - 0.25, CAP[1] - 0.35, xc + 0.25, PLATE[1])
    pen.square("via3", xc, 0.7, 0.2)


#------------------------------------------------------------------------------
# grounded met4 strip between two ramp capacitors
#------------------------------------------------------------------------------
def draw_cap_shield(pen, x):
    pen.box("m4", x - 0.25, CAP[0], x + 0.25, PAD_ROW + 0.5)
    for y in [CAP[0] + 0.4, (CAP[0] + CAP[1]) / 2, CAP[1] - 0.4]:
        pen.square("via3", x, y, 0.2)


#------------------------------------------------------------------------------
# top cell
#------------------------------------------------------------------------------
def stub(pen, x, y, net, spans):
    """Via up from a met1 landing, met2 to the net's track, via2 onto it."""
    yt = track_y(track_row(net))
    pen.stack(x, y, "m1", "m2")
    pen.box("m2", x - 0.16, min(y, yt), x + 0.16, max(y, yt))
    pen.square("via2", x, yt, 0.2)
    pen.square("m2", x, yt, 0.37)
    spans.setdefault(net, []).append(x)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rd_cco_pair")
    stage = layout.create_cell("rd_cco_pair_stage")
    mirror = layout.create_cell("rd_cco_pair_mirror")
    draw_stage(Pen(layout, stage))
    draw_mirror(Pen(layout, mirror))
    pen = Pen(layout, top)
    length = len(ORDER) * SLOT
    spans = {}

    # slots, ring B mirrored
    for slot, name in enumerate(ORDER):
        x0 = slot * SLOT
        ring = name[0]
        if ring == "A":
            trans = db.DTrans(x0, 0)
        else:
            trans = db.DTrans(db.DTrans.M90, db.DVector(x0 + SLOT, 0))
        if name[1] == "M":
            top.insert(db.DCellInstArray(mirror.cell_index(), trans))
            stubs, nets = MIRROR_STUBS, {"I": "I" + ring, "PB": "PB" + ring}
        else:
            index = int(name[1])
            top.insert(db.DCellInstArray(stage.cell_index(), trans))
            stubs = STAGE_STUBS
            nets = {"I": "I" + ring, "PB": "PB" + ring,
                    "IN": "OSC%s%d" % (ring, (index - 1) % 3), "OUT": "OSC%s%d" % (ring, index)}
        for x, y, role in stubs:
            xt = x0 + (x if ring == "A" else SLOT - x)
            stub(pen, xt, y, nets[role], spans)

    # rails, taps and well
    pen.box("m1", -1.2, VSS_RAIL[0], length + 1.2, VSS_RAIL[1])
    pen.box("m1", -1.2, VDD_RAIL[0], length + 1.2, VDD_RAIL[1])
    pen.tap("p", -0.17, PTAP[0], length + 0.17, PTAP[1])
    pen.tap("n", -0.17, NTAP[0], length + 0.17, NTAP[1])
    pen.box("nwell", -0.35, WELL[0], length + 0.35, WELL[1])
    for slot in range(len(ORDER) + 1):
        xb = slot * SLOT

        # Taps between slots tie the wells and keep a grounded strip between
        # neighbouring slots.
        pen.tap("p", xb - 0.17, PTAP[1], xb + 0.17, N_TOP)
        pen.tap("n", xb - 0.17, P_BOTTOM, xb + 0.17, NTAP[0])
        pen.stack(xb, sum(VSS_RAIL) / 2, "m1", "m3")
        draw_cap_shield(pen, xb)

        # A grounded met2 strip up the slot boundary keeps the stubs of
        # neighbouring slots apart and ties the track shields down.
        pen.box("m2", xb - 0.15, sum(VSS_RAIL) / 2, xb + 0.15, track_y(2 * len(TRACKS)) + 0.2)
    for x in [0.34 + 0.68 * k for k in range(int(length / 0.68))]:
        pen.square("mcon", x, sum(PTAP) / 2, 0.17)
        pen.square("mcon", x, sum(NTAP) / 2, 0.17)

    # capacitor plate and dummies
    pen.box("m3", -3.45, PLATE[0], length + 3.45, PLATE[1])
    draw_dummy(pen, 1.605 - 3.21 - 0.75, 1.5)
    draw_dummy(pen, length - 1.605 + 3.21 + 0.75, 1.5)
    draw_dummy(pen, 3.5 * SLOT, 3.85)
    draw_dummy(pen, 4.5 * SLOT, 3.85)

    # tracks, shields and port labels
    for net, xs in spans.items():
        y = track_y(track_row(net))
        x1, x2 = min(xs) - 0.3, max(xs) + 0.3
        pen.box("m3", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)
        if net in ("IA", "IB") or net.startswith("OSC"):
            pen.text("m3", net, x1 + 0.1, y)
    for index in range(0, 2 * len(TRACKS) + 1, 2):
        y = track_y(index)
        pen.box("m3", -0.3, y - TRACK_WIDTH / 2, length + 0.3, y + TRACK_WIDTH / 2)
        for slot in range(len(ORDER) + 1):
            pen.square("via2", slot * SLOT, y, 0.2)

    # The mirror slots meet at the centre, where grounded li, met1 and met3
    # walls join the met2 strip, so the two rings' inputs face only ground.
    middle = len(ORDER) // 2 * SLOT
    pen.box("m1", middle - 0.15, VSS_RAIL[0], middle + 0.15, VDD_RAIL[0] - 0.4)
    pen.box("li", middle - 0.17, PTAP[1], middle + 0.17, P_BOTTOM - 0.25)
    pen.box("m3", middle - 0.25, track_y(0), middle + 0.25, track_y(2 * len(TRACKS)))

    pen.text("m1", "VDD", -1.0, sum(VDD_RAIL) / 2)
    pen.text("m1", "VSS", -1.0, sum(VSS_RAIL) / 2)
    return layout


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rd_cco_pair.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    build().write(output)
