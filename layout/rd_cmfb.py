#------------------------------------------------------------------------------
# rd_cmfb.py : layout of the rings' centre-current loop
#------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Mos, Pen, dummy, gate_bar, li_drop  # noqa: E402

#------------------------------------------------------------------------------
# floorplan in um
#------------------------------------------------------------------------------
STRIP_GAP  = 0.6
LVT_GAP    = 1.2
TRACK      = 0.4              # met2 track width
PITCH      = 0.7

VDD_RAIL   = -3.5             # met2 straps up the left side
VSS_RAIL   = -2.5
VBN_RAIL   = -1.5

# tap line centres, bottom up
PMOS_TAP   = 0.17             # start-up and trim PMOS, VDD
TRIM_TAP   = 22.8             # trim NMOS below, reference row A above
REF_GAP    = 1.6              # INT runs between the reference rows
FOLD_SPACE = 2.5              # sense tap to the fold diffusion

# trim and start-up tracks between the PMOS and NMOS rows
BUS = {"VCTL": 6.6, "PX": 7.4, "DET": 8.2, "TL": 9.0}

# Sense channel tracks. IB hops over IA on met4 in the gap between the lower
# and the upper group, so no track passes under the hop and both inputs cross
# every track on met3.
SENSE_LOWER = ["SC", "SA1", "SB1"]
SENSE_UPPER = ["SA2", "SB2", "SA3", "SB3"]

# Sense contacts left to right, an A strip and a B strip a row, SC at their
# inner ends. Row 2 is row 1 with the sides exchanged, and it is shifted by
# half a contact pitch so the risers of the two rows into the shared channel
# never meet.
SENSE_ROW1 = ["VSS", "SA3", "SA2", "SA1", "SC", "SC", "SB1", "SB2", "SB3", "VSS"]
SENSE_ROW2 = ["VSS", "SB3", "SB2", "SB1", "SC", "SC", "SA1", "SA2", "SA3", "VSS"]
SENSE_SHIFT = 0.68

SENSE_W, SENSE_L = 2.0, 1.0
REF_W, REF_L     = 4.0, 9.0
FOLD_W, FOLD_L   = 2.0, 16.0

# The sense array sits wholly over row B's VBN gates, so both sides see the
# same bias wiring below them.
CASC_X     = 9.5
SENSE_X    = CASC_X + 2.78

INT_TRUNK  = 97.2             # met4, between the reference rows and the capacitor
CAP_X      = 100.0
CAP_Y      = 10.8
CAP_SIDE   = 40.0
PLATE_X    = 98.2             # VSS plate runs out past the capacitor for its vias


class RowPen(Pen):
    """Pen for a row drawn tap side down, placed on a tap centre and flipped if asked."""

    def __init__(self, layout, cell, tap_centre, flip=False):
        super().__init__(layout, cell)
        self.sign = -1 if flip else 1
        self.base = tap_centre - self.sign * 0.17

    def y(self, local):
        return self.base + self.sign * local

    def box(self, layer, x1, y1, x2, y2):
        super().box(layer, x1, self.y(y1), x2, self.y(y2))

    def text(self, layer, name, x, y):
        super().text(layer, name, x, self.y(y))


#------------------------------------------------------------------------------
# wiring
#------------------------------------------------------------------------------
def riser(pen, x, y1, y2, y_to, upper="m2", reach=None):
    """Mcons up a contact column from y1 to y2, met1 on to y_to and a via up there."""
    count = max(1, int((y2 - y1 - 0.6) / 0.5) + 1)
    first = (y1 + y2) / 2 - (count - 1) * 0.25
    last = first + 0.5 * (count - 1)
    for k in range(count):
        pen.square("mcon", x, first + 0.5 * k, 0.17)
    ends = [first - 0.145, last + 0.145, y_to - 0.16, y_to + 0.16]
    if reach is not None:
        ends += [reach - 0.2, reach + 0.2]
    pen.box("m1", x - 0.145, min(ends), x + 0.145, max(ends))
    if upper != "m1":
        pen.stack(x, y_to, "m1", upper)


def tap_line(pen, kind, x1, x2, y, m1_left, m1_right):
    """Tap strip centred on y, met1 along it from m1_left to m1_right."""
    pen.tap(kind, x1, y - 0.17, x2, y + 0.17)
    x = x1 + 0.3
    while x < x2 - 0.3:
        pen.square("mcon", x, y, 0.17)
        x += 0.68
    pen.box("m1", m1_left, y - 0.2, m1_right, y + 0.2)


def hline(pen, layer, x1, x2, y, width=TRACK):
    pen.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(pen, layer, x, y1, y2, width=TRACK):
    pen.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def implant(pen, layer, mos, margin=0.3):
    x1 = mos.contacts[0] - 0.145
    x2 = mos.contacts[-1] + 0.145
    pen.box(layer, x1 - margin, mos.y1 - 0.125, x2 + margin, mos.y2 + 0.125)


def lvt(pen, mos):
    x1 = mos.contacts[0] - 0.145
    x2 = mos.contacts[-1] + 0.145
    pen.box("lvtn", x1 - 0.3, mos.y1 - 0.3, x2 + 0.3, mos.y2 + 0.3)


def ends(pen, mos):
    """Global y of a flipped or plain strip's diffusion, low then high."""
    a, b = pen.y(mos.y1), pen.y(mos.y2)
    return min(a, b), max(a, b)


#------------------------------------------------------------------------------
# start-up and trim PMOS, VDD tap at the bottom
#------------------------------------------------------------------------------
def start_units(pen, x, yd, w, count):
    """XMST0-7 as one strip, VDD contacted full height and INT over 2 um.

    The INT drains pass current only during start-up. In Magic's extraction
    of this cell, full-height contacts beside the DET gates put 1.3 fF a
    column between DET and INT.
    """
    contacts, gates = [x + 0.145], []
    edge = x + 0.29
    for k in range(count):
        if k:
            contacts.append(edge + 0.18)
            edge += 0.36
        gates.append((edge, edge + 1.0))
        edge += 1.0
    contacts.append(edge + 0.145)
    edge += 0.29
    pen.box("diff", x, yd, edge, yd + w)
    for x1, x2 in gates:
        pen.box("poly", x1, yd - 0.13, x2, yd + w + 0.13)
    for k, xc in enumerate(contacts):
        if k % 2:
            pen.contact_column(xc, yd + w / 2 - 1.0, yd + w / 2 + 1.0)
        else:
            pen.contact_column(xc, yd, yd + w)
    return Mos(contacts, gates, yd, yd + w)


def pmos_row(pen):
    row = RowPen(pen.layout, pen.cell, PMOS_TAP)
    yd = 1.75

    # XMPY and XMPX share a VDD contact, XMPC beside them, all low Vt
    mirror = row.mos(15.5, yd, 4.0, [2.0, 2.0], "p", implant=False)
    copy = row.mos(mirror.contacts[-1] + 0.145 + STRIP_GAP, yd, 4.0, [2.0], "p", implant=False)
    detector = row.mos(copy.contacts[-1] + 0.145 + LVT_GAP, yd, 1.0, [1.0], "p", implant=False)
    start = start_units(row, 53.5, yd, 20.0, 8)
    for mos in (mirror, copy, detector, start):
        implant(row, "psdm", mos)
    row.box("lvtn", mirror.contacts[0] - 0.445, yd - 0.3, copy.contacts[-1] + 0.445, yd + 4.3)

    # sources down to the tap
    for x in (mirror.contacts[1], copy.contacts[1], detector.contacts[0]) + tuple(start.contacts[0::2]):
        li_drop(row, x, 0.17, yd + 1.0)

    # gate bars: PX on the mirror and XMPC, DET on XMSD and the start-up units
    gate_bar(row, mirror.gates + copy.gates, yd, 1.05)
    gate_bar(row, detector.gates + start.gates, yd, 1.05)

    # drains up to the tracks, the two diodes also down to their bars
    riser(pen, mirror.contacts[0], 1.75, 5.75, BUS["VCTL"])
    riser(pen, mirror.contacts[2], 1.75, 5.75, BUS["PX"], reach=1.05)
    riser(pen, copy.contacts[0], 1.75, 5.75, BUS["DET"])
    riser(pen, detector.contacts[1], 1.75, 2.75, BUS["DET"], reach=1.05)

    # start-up drains onto an INT strap across the middle of the strip
    int_y = yd + 10.0
    for x in start.contacts[1::2]:
        riser(pen, x, int_y - 0.8, int_y + 0.8, int_y)
    hline(pen, "m2", start.contacts[1], INT_TRUNK, int_y)
    pen.stack(INT_TRUNK, int_y, "m2", "m4")

    # well and VDD tap, which also runs up beside the start-up units to keep
    # their far end within the latch-up distance
    right = start.contacts[-1] + 0.145
    tap_line(pen, "n", 14.5, right + 1.04, PMOS_TAP, VDD_RAIL - 0.16, right + 1.04)
    pen.tap("n", right + 0.7, PMOS_TAP, right + 1.04, yd + 19.5)
    pen.box("nwell", 14.2, -0.35, right + 1.3, 6.1)
    pen.box("nwell", start.contacts[0] - 0.5, -0.35, right + 1.3, yd + 20.35)
    return {"VCTL": [mirror.contacts[0]], "PX": [mirror.contacts[2]],
            "DET": [copy.contacts[0], detector.contacts[1]]}


#------------------------------------------------------------------------------
# trim and start-up NMOS, flipped under the trim tap
#------------------------------------------------------------------------------
def nmos_row(pen):
    row = RowPen(pen.layout, pen.cell, TRIM_TAP, flip=True)
    yd = 1.75
    pair_vbn = row.mos(0.5, yd, 16.0, [2.0], "n", implant=False)
    x = pair_vbn.contacts[-1] + 0.145 + LVT_GAP
    tail = row.mos(x, yd, 4.0, [9.0], "n", implant=False)
    x = tail.contacts[-1] + 0.145 + STRIP_GAP
    bleed = row.mos(x, yd, 0.42, [9.0, 9.0], "n", implant=False)
    x = bleed.contacts[-1] + 0.145 + STRIP_GAP
    diode = row.mos(x, yd, 2.0, [9.0], "n", implant=False)
    x = diode.contacts[-1] + 0.145 + LVT_GAP
    pair_int = row.mos(x, yd, 1.0, [6.0], "n", implant=False)
    for mos in (pair_vbn, tail, bleed, diode, pair_int):
        implant(row, "nsdm", mos)
    lvt(row, pair_vbn)
    lvt(row, pair_int)

    # sources up to the tap
    for x in (tail.contacts[0], bleed.contacts[0], diode.contacts[1]):
        li_drop(row, x, 0.17, yd + 1.0)

    # VBN on XMV1, XMT and XMNR0-1, VCTL on XMD, INT on XMV0
    gate_bar(row, pair_vbn.gates + tail.gates + bleed.gates, yd, 1.05)
    row.box("m1", VBN_RAIL - 0.16, 0.85, pair_vbn.gates[0][0], 1.25)
    pen.stack(VBN_RAIL, row.y(1.05), "m1", "m2")
    gate_bar(row, diode.gates, yd, 1.05)
    gate_bar(row, pair_int.gates, yd, 1.05)
    x_int = sum(pair_int.gates[0]) / 2
    pen.stack(x_int, row.y(1.05), "m1", "m2")
    hline(pen, "m2", x_int, INT_TRUNK, row.y(1.05))
    pen.stack(INT_TRUNK, row.y(1.05), "m2", "m4")

    # drains down to the tracks, XMV0's PX on its left, away from the INT strap
    def down(mos, k, net, reach=None):
        y1, y2 = ends(row, mos)
        riser(pen, mos.contacts[k], y1, y2, BUS[net], reach=reach)

    down(pair_vbn, 1, "TL")
    down(tail, 1, "TL")
    down(bleed, 2, "DET")
    down(diode, 0, "VCTL", reach=row.y(1.05))
    down(pair_int, 0, "PX")
    down(pair_int, 1, "TL")

    # substrate tap down the side of the tall XMV1, within the latch-up distance
    row.box("tap", -0.7, 0.0, -0.36, 17.5)
    row.box("psdm", -0.825, -0.125, -0.235, 17.625)   # 0.125 um past the tap at both ends (psd.5a)
    for k in range(int(17.0 / 0.34)):
        row.square("licon", -0.53, 0.5 + 0.34 * k, 0.17)
    row.box("li", -0.7, 0.0, -0.36, 17.5)

    # XMV1's drain to the VDD strap
    y1, y2 = ends(row, pair_vbn)
    riser(pen, pair_vbn.contacts[0], y1, y2, (y1 + y2) / 2, upper="m1")
    hline(pen, "m1", VDD_RAIL, pair_vbn.contacts[0], (y1 + y2) / 2, width=0.32)
    pen.stack(VDD_RAIL, (y1 + y2) / 2, "m1", "m2")
    return {"VCTL": [diode.contacts[0]], "PX": [pair_int.contacts[0]], "DET": [bleed.contacts[2]],
            "TL": [pair_vbn.contacts[1], tail.contacts[1], pair_int.contacts[1]]}


#------------------------------------------------------------------------------
# reference chain, two rows of eight about the INT gap
#------------------------------------------------------------------------------
def reference_rows(pen):
    lower = RowPen(pen.layout, pen.cell, TRIM_TAP)
    top_tap = TRIM_TAP + 1.58 + REF_W + REF_GAP + REF_W + 1.58
    upper = RowPen(pen.layout, pen.cell, top_tap, flip=True)
    yd = 1.75
    strips = []
    for row in (lower, upper):
        left = dummy(row, 0.5, yd, REF_W, REF_L, "n", 0.0)
        xa = left.contacts[-1] + 0.145 + STRIP_GAP
        mos = row.mos(xa, yd, REF_W, [REF_L] * 8, "n", implant=False)
        xr = mos.contacts[-1] + 0.145 + STRIP_GAP
        right = dummy(row, xr, yd, REF_W, REF_L, "n", 0.0)
        row.box("nsdm", 0.375, yd - 0.125, right.contacts[-1] + 0.27, yd + REF_W + 0.125)
        gate_bar(row, mos.gates, yd, 1.05)
        row.box("m1", VBN_RAIL - 0.16, 0.85, mos.gates[0][0], 1.25)
        pen.stack(VBN_RAIL, row.y(1.05), "m1", "m2")
        strips.append(mos)
    lower_mos, upper_mos = strips

    # Row A runs INT to N8 leftwards, row B N8 to VSS rightwards.
    li_drop(upper, upper_mos.contacts[-1], 0.17, yd + 1.0)
    gap_y = TRIM_TAP + 1.58 + REF_W + REF_GAP / 2
    a1, a2 = ends(lower, lower_mos)
    b1, b2 = ends(upper, upper_mos)
    x_n8 = lower_mos.contacts[0]
    riser(pen, x_n8, a1, a2, a2, upper="m1")
    riser(pen, x_n8, b1, b2, b1, upper="m1")
    pen.box("m1", x_n8 - 0.145, a2, x_n8 + 0.145, b1)
    x_int = lower_mos.contacts[-1]
    riser(pen, x_int, a1, a2, gap_y)
    hline(pen, "m2", x_int, INT_TRUNK, gap_y)
    pen.stack(INT_TRUNK, gap_y, "m2", "m4")

    tap_line(pen, "p", -0.5, 96.6, TRIM_TAP, VSS_RAIL - 0.16, PLATE_X + 0.8)
    tap_line(pen, "p", -0.5, 96.6, top_tap, VSS_RAIL - 0.16, PLATE_X + 0.8)
    for y in (TRIM_TAP, top_tap):
        pen.stack(VSS_RAIL, y, "m1", "m2")
        pen.stack(PLATE_X + 0.5, y, "m1", "m3")
    return top_tap


#------------------------------------------------------------------------------
# sense array: two rows in common centroid about a shared channel
#------------------------------------------------------------------------------
def sense_array(pen, tap1):
    yd = 1.75
    channel = tap1 + 1.58 + SENSE_W
    lower_y = [channel + 0.4 + PITCH * k for k in range(len(SENSE_LOWER))]
    cross_a = lower_y[-1] + 1.3
    cross_b = cross_a + 2.6
    upper_y = [cross_b + 1.3 + PITCH * k for k in range(len(SENSE_UPPER))]
    tap2 = upper_y[-1] + 0.2 + 0.3 + SENSE_W + 1.58
    tracks = dict(zip(SENSE_LOWER + SENSE_UPPER, lower_y + upper_y))

    rows = []
    for tap, flip, shift in ((tap1, False, 0.0), (tap2, True, SENSE_SHIFT)):
        row = RowPen(pen.layout, pen.cell, tap, flip=flip)
        x0 = SENSE_X + shift
        left = dummy(row, x0, yd, SENSE_W, SENSE_L, "n", 0.0)
        x = left.contacts[-1] + 0.145 + STRIP_GAP
        halves = []
        for _ in range(2):
            mos = row.mos(x, yd, SENSE_W, [SENSE_L] * 4, "n", implant=False)
            halves.append(mos)
            x = mos.contacts[-1] + 0.145 + STRIP_GAP
        right = dummy(row, x, yd, SENSE_W, SENSE_L, "n", 0.0)
        row.box("nsdm", x0 - 0.125, yd - 0.125, right.contacts[-1] + 0.27, yd + SENSE_W + 0.125)
        for x in (halves[0].contacts[0], halves[1].contacts[-1]):
            li_drop(row, x, 0.17, yd + 1.0)
        for mos in halves:
            gate_bar(row, mos.gates, yd, 1.05)
        rows.append((row, halves))

    # Series nodes and SC into the channel. Where an SC riser of row 2 lands
    # beside one of row 1, it joins that one's via rather than taking its own.
    spans = {}
    vias = []
    for (row, halves), nets in zip(rows, (SENSE_ROW1, SENSE_ROW2)):
        y1, y2 = ends(row, halves[0])
        for x, net in zip(halves[0].contacts + halves[1].contacts, nets):
            if net == "VSS":
                continue
            shared = any(abs(x - xv) < 0.5 and net == nv for xv, nv in vias)
            riser(pen, x, y1, y2, tracks[net], upper="m1" if shared else "m2")
            if not shared:
                vias.append((x, net))
            spans.setdefault(net, []).append(x)

    # cascode XMSC beside row 1, SC from the channel, SNS up beside the array
    row1 = rows[0][0]
    casc = row1.mos(CASC_X, yd, 8.0, [1.0], "n", implant=False)
    implant(row1, "nsdm", casc, margin=0.125)
    lvt(row1, casc)
    gate_bar(row1, casc.gates, yd, 1.05)
    row1.box("m1", VBN_RAIL - 0.16, 0.85, casc.gates[0][0], 1.25)
    pen.stack(VBN_RAIL, row1.y(1.05), "m1", "m2")
    y1, y2 = ends(row1, casc)
    riser(pen, casc.contacts[1], y1, y2, tracks["SC"])
    spans["SC"].append(casc.contacts[1])
    sns = (casc.contacts[0], y2 - 0.35)
    riser(pen, sns[0], y1, y2, sns[1])
    for net, xs in spans.items():
        hline(pen, "m2", min(xs), max(xs), tracks[net])

    # IA and IB cross between the rows, IB hopping over IA on met4
    (row1, (a1, b1)), (row2, (b2, a2)) = rows
    yb, yt = row1.y(1.05), row2.y(1.05)
    middle = (a1.contacts[-1] + b1.contacts[0] + b2.contacts[-1] + a2.contacts[0]) / 4
    for x, y in ((middle - 1.5, yb), (middle + 1.5, yb), (middle - 3.0, yt), (middle + 3.0, yt)):
        pen.stack(x, y, "m1", "m3")
    vline(pen, "m3", middle - 1.5, yb, cross_a)
    hline(pen, "m3", middle - 1.5, middle + 3.0, cross_a)
    vline(pen, "m3", middle + 3.0, cross_a, yt)
    vline(pen, "m3", middle + 1.5, yb, cross_a - 1.0)
    vline(pen, "m4", middle + 1.5, cross_a - 1.0, cross_a + 1.0)
    for y in (cross_a - 1.0, cross_a + 1.0):
        pen.stack(middle + 1.5, y, "m3", "m4")
    vline(pen, "m3", middle + 1.5, cross_a + 1.0, cross_b)
    hline(pen, "m3", middle + 1.5, middle - 3.0, cross_b)
    vline(pen, "m3", middle - 3.0, cross_b, yt)

    # Grounded met3 walls between the facing runs of IA and IB, each fed up
    # from its row's tap through the gap between the A and the B bar.
    for row, tap, (first, second), end in ((row1, tap1, (a1, b1), cross_a - 0.7),
                                           (row2, tap2, (b2, a2), cross_b + 0.7)):
        x = (first.contacts[-1] + second.contacts[0]) / 2
        y_bar = row.y(1.05)
        vline(pen, "m1", x, tap, y_bar, width=0.3)
        pen.stack(x, y_bar, "m1", "m3")
        vline(pen, "m3", x, y_bar, end)

    # input pins, one at each outer end of row 1
    for name, x in (("IA", a1.gates[0][0] + 0.16), ("IB", b1.gates[-1][1] - 0.16)):
        pen.stack(x, yb, "m1", "m3")
        pen.text("m3", name, x, yb)

    tap_end = SENSE_X + SENSE_SHIFT + 17.0
    tap_line(pen, "p", -0.5, tap_end, tap2, VSS_RAIL - 0.16, tap_end)
    pen.stack(VSS_RAIL, tap2, "m1", "m2")
    return tap2, sns


#------------------------------------------------------------------------------
# fold mirror: XMPO0-1 between two pairs of diode units, dummies outside
#------------------------------------------------------------------------------
def fold_row(pen, sns, sense_tap):
    base = sense_tap + FOLD_SPACE
    tap = base + FOLD_W + 1.58
    row = RowPen(pen.layout, pen.cell, tap, flip=True)
    yd = 1.75
    left = dummy(row, 0.5, yd, FOLD_W, FOLD_L, "p", 0.0)
    x = left.contacts[-1] + 0.145 + STRIP_GAP
    strips = []
    for _ in range(3):
        mos = row.mos(x, yd, FOLD_W, [FOLD_L] * 2, "p", implant=False)
        strips.append(mos)
        x = mos.contacts[-1] + 0.145 + STRIP_GAP
    right = dummy(row, x, yd, FOLD_W, FOLD_L, "p", 0.0)
    end = right.contacts[-1] + 0.145
    row.box("psdm", 0.375, yd - 0.125, end + 0.125, yd + FOLD_W + 0.125)
    diodes_a, output, diodes_b = strips

    gates = [g for mos in strips for g in mos.gates]
    gate_bar(row, gates, yd, 1.05)
    bar_y = row.y(1.05)
    pen.box("m1", sns[0] - 0.2, bar_y - 0.2, gates[0][0], bar_y + 0.2)
    pen.text("m1", "SNS", (gates[0][0] + gates[-1][1]) / 2, bar_y)

    # VDD up to the tap, SNS drains onto the bar, INT down and out to the trunk
    for x in (diodes_a.contacts[1], diodes_b.contacts[1], output.contacts[0]):
        li_drop(row, x, 0.17, yd + 1.0)
    y1, y2 = ends(row, output)
    for mos in (diodes_a, diodes_b):
        for x in (mos.contacts[0], mos.contacts[2]):
            riser(pen, x, y1, y2, bar_y, upper="m1")
    int_y = base - 0.9
    riser(pen, output.contacts[2], y1, y2, int_y)
    hline(pen, "m2", output.contacts[2], INT_TRUNK, int_y)
    pen.stack(INT_TRUNK, int_y, "m2", "m4")

    # SNS from the cascode drain, up beside the sense array
    pen.stack(sns[0], bar_y, "m1", "m2")
    vline(pen, "m2", sns[0], sns[1], bar_y, width=0.32)

    tap_line(pen, "n", 0.3, end + 0.2, tap, VDD_RAIL - 0.16, end + 0.2)
    pen.stack(VDD_RAIL, tap, "m1", "m2")
    pen.box("nwell", 0.0, base - 0.5, end + 0.5, tap + 0.5)
    return tap, int_y


#------------------------------------------------------------------------------
# top cell
#------------------------------------------------------------------------------
def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rd_cmfb")
    pen = Pen(layout, top)

    # trim drive and start-up, their tracks between the two rows
    spans = {}
    for part in (pmos_row(pen), nmos_row(pen)):
        for net, xs in part.items():
            spans.setdefault(net, []).extend(xs)
    for net, xs in spans.items():
        hline(pen, "m2", min(xs), max(xs), BUS[net])
    pen.text("m2", "VCTL", min(spans["VCTL"]), BUS["VCTL"])
    pen.text("m2", "DET", min(spans["DET"]), BUS["DET"])

    # reference, sense and fold
    ref_tap = reference_rows(pen)
    sense_tap, sns = sense_array(pen, ref_tap)
    fold_tap, fold_int = fold_row(pen, sns, sense_tap)

    # integrating capacitor, VSS plate on met3 and INT on met4
    pen.box("m3", PLATE_X, CAP_Y - 0.3, CAP_X + CAP_SIDE + 0.3, CAP_Y + CAP_SIDE + 0.3)
    pen.mim(CAP_X + CAP_SIDE / 2, CAP_Y + CAP_SIDE / 2, CAP_SIDE, CAP_SIDE)
    vline(pen, "m4", INT_TRUNK, PMOS_TAP + 11.58, fold_int, width=0.5)
    for y in (CAP_Y + 5.0, CAP_Y + CAP_SIDE / 2, CAP_Y + CAP_SIDE - 5.0):
        pen.box("m4", INT_TRUNK - 0.25, y - 1.0, CAP_X + 1.0, y + 1.0)
    pen.text("m4", "INT", INT_TRUNK, CAP_Y + CAP_SIDE / 2)

    # supply and bias straps
    vline(pen, "m2", VDD_RAIL, PMOS_TAP, fold_tap, width=0.32)
    vline(pen, "m2", VSS_RAIL, TRIM_TAP, sense_tap, width=0.32)
    vline(pen, "m2", VBN_RAIL, TRIM_TAP - 0.88, ref_tap + 0.88, width=0.32)
    pen.stack(VDD_RAIL, PMOS_TAP, "m1", "m2")
    pen.text("m1", "VDD", VDD_RAIL, PMOS_TAP)
    pen.text("m1", "VSS", VSS_RAIL, TRIM_TAP)
    pen.text("m2", "VBN", VBN_RAIL, TRIM_TAP)

    # VBP and VBPC are ports of the chain with nothing to drive here
    for name, x in (("VBP", 6.0), ("VBPC", 8.0)):
        pen.box("m2", x - 0.16, -1.6, x + 0.16, -0.9)
        pen.text("m2", name, x, -1.25)
    return layout


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rd_cmfb.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    build().write(output)
