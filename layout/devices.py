#------------------------------------------------------------------------------
# devices.py : SKY130 transistors, taps, vias and MiM caps for klayout.db
#------------------------------------------------------------------------------
import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "npc":   (95, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "m1":    (68, 20),
    "via1":  (68, 44),
    "m2":    (69, 20),
    "via2":  (69, 44),
    "m3":    (70, 20),
    "via3":  (70, 44),
    "m4":    (71, 20),
    "capm":  (89, 44),
    "lvtn":  (125, 44),
    "rpm":   (86, 20),
    "rbody": (66, 13),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

#------------------------------------------------------------------------------
# rules in um
#------------------------------------------------------------------------------
CONTACT      = 0.17
CONTACT_STEP = 0.34
SOURCE_DRAIN = 0.29   # end contact region, as ad = 0.29 w in the schematics
SHARED       = 0.36   # contact region between two gates
ENDCAP       = 0.13
IMPLANT      = 0.125
WELL         = 0.18
PAD_X        = 0.135  # poly around a gate contact
PAD_Y        = 0.165

# metal stack: (name, cut below it, cut size, enclosure of the cut below, enclosure of the cut above, min side)
STACK = [
    ("li", None,   0.0,  0.0,  0.0,   0.17),
    ("m1", "mcon", 0.17, 0.06, 0.085, 0.32),
    ("m2", "via1", 0.15, 0.085, 0.085, 0.32),
    ("m3", "via2", 0.2,  0.065, 0.09, 0.5),
    ("m4", "via3", 0.2,  0.065, 0.0,  0.5),
]
LEVEL = {entry[0]: index for index, entry in enumerate(STACK)}


class Mos:
    """Contact-column centres and gate extents of one diffusion strip."""

    def __init__(self, contacts, gates, y1, y2):
        self.contacts = contacts
        self.gates = gates
        self.y1 = y1
        self.y2 = y2


class Pen:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.text_index = {name: layout.layer(*spec) for name, spec in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.text_index[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    # contacts
    def contact_column(self, x, y1, y2):
        """Licons up a diffusion from y1 to y2 with li over them, returns the li extent."""
        count = max(1, int((y2 - y1 - 0.12 - CONTACT) / CONTACT_STEP + 1e-6) + 1)
        span = count * CONTACT_STEP - (CONTACT_STEP - CONTACT)
        bottom = (y1 + y2 - span) / 2
        for k in range(count):
            self.square("licon", x, bottom + k * CONTACT_STEP + CONTACT / 2, CONTACT)
        top = bottom + span
        self.box("li", x - CONTACT / 2, bottom - 0.1, x + CONTACT / 2, top + 0.1)
        return bottom - 0.1, top + 0.1

    def stack(self, x, y, lower, upper):
        """Cuts and square landings from one conductor up to another, centred on (x, y)."""
        first, last = LEVEL[lower], LEVEL[upper]
        for level in range(first, last + 1):
            name = STACK[level][0]
            side = STACK[level][5]
            if level > first:
                cut, size, below = STACK[level][1], STACK[level][2], STACK[level][3]
                self.square(cut, x, y, size)
                side = max(side, size + 2 * below)
            if level < last:
                size, above = STACK[level + 1][2], STACK[level][4]
                side = max(side, size + 2 * above)
            if name != "li":
                self.square(name, x, y, side)

    # transistors
    def mos(self, x, y, w, lengths, kind, implant=True, shared=SHARED):
        """One diffusion strip of gates in series, contacts at both ends and between."""
        contacts, gates = [], []
        edge = x + SOURCE_DRAIN
        contacts.append(x + SOURCE_DRAIN / 2)
        for index, length in enumerate(lengths):
            if index > 0:
                contacts.append(edge + shared / 2)
                edge += shared
            gates.append((edge, edge + length))
            edge += length
        contacts.append(edge + SOURCE_DRAIN / 2)
        edge += SOURCE_DRAIN
        self.box("diff", x, y, edge, y + w)
        for x1, x2 in gates:
            self.box("poly", x1, y - ENDCAP, x2, y + w + ENDCAP)
        for xc in contacts:
            self.contact_column(xc, y, y + w)
        if implant:
            layer = "nsdm" if kind == "n" else "psdm"
            self.box(layer, x - IMPLANT, y - IMPLANT, edge + IMPLANT, y + w + IMPLANT)
            if kind == "p":
                self.box("nwell", x - WELL, y - WELL, edge + WELL, y + w + WELL)
        return Mos(contacts, gates, y, y + w)

    def gate_pad(self, gate, y_edge, y_pad, x_pad=None):
        """Poly from the gate's diffusion edge to a licon at y_pad, li and npc over it."""
        x1, x2 = gate
        x_pad = (x1 + x2) / 2 if x_pad is None else x_pad
        self.box("poly", x1, y_edge, x2, y_pad)
        self.box("poly", min(x1, x_pad - PAD_X), y_pad - PAD_Y, max(x2, x_pad + PAD_X), y_pad + PAD_Y)
        self.square("licon", x_pad, y_pad, CONTACT)
        self.square("npc", x_pad, y_pad, CONTACT + 0.2)
        self.box("li", x_pad - CONTACT / 2, y_pad - 0.185, x_pad + CONTACT / 2, y_pad + 0.185)
        return x_pad

    # taps
    def tap(self, kind, x1, y1, x2, y2):
        """Substrate (p) or well (n) tap strip with licons and li along its length."""
        self.box("tap", x1, y1, x2, y2)
        layer = "psdm" if kind == "p" else "nsdm"
        self.box(layer, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
        horizontal = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = max(1, int((length - 0.24 - CONTACT) / CONTACT_STEP) + 1)
        span = count * CONTACT_STEP - (CONTACT_STEP - CONTACT)
        start = ((x1 + x2) if horizontal else (y1 + y2)) / 2 - span / 2 + CONTACT / 2
        for k in range(count):
            along = start + k * CONTACT_STEP
            if horizontal:
                self.square("licon", along, (y1 + y2) / 2, CONTACT)
            else:
                self.square("licon", (x1 + x2) / 2, along, CONTACT)
        self.box("li", x1, y1, x2, y2)

    # high-resistance poly
    def high_poly(self, xc, yc, length):
        """res_high_po_5p73 centred on (xc, yc) with its body across y, as the kit's generator draws it.

        Returns the met1 extents (y1, y2) of the lower and upper heads.
        """
        half = 2.865
        end = length / 2 + 2.08
        self.box("poly", xc - half, yc - end, xc + half, yc + end)
        self.box("rbody", xc - half, yc - length / 2, xc + half, yc + length / 2)
        self.box("rpm", xc - half - 0.2, yc - end - 0.2, xc + half + 0.2, yc + end + 0.2)
        self.box("psdm", xc - half - 0.11, yc - end - 0.11, xc + half + 0.11, yc + end + 0.11)
        self.box("npc", xc - half - 0.095, yc - end - 0.095, xc + half + 0.095, yc + end + 0.095)
        heads = []
        for sign in (-1, 1):
            inner = yc + sign * length / 2
            for k in range(8):
                x = xc - 2.485 + 0.71 * k
                self.box("licon", x - 0.095, inner, x + 0.095, inner + sign * 2.0)
            self.box("li", xc - half, inner - sign * 0.08, xc + half, yc + sign * end)
            for i in range(16):
                for j in range(6):
                    x = xc - 2.7 + 0.36 * i
                    self.square("mcon", x, inner + sign * (0.095 + 0.36 * j), CONTACT)
            y1, y2 = inner - sign * 0.025, yc + sign * (end - 0.06)
            self.box("m1", xc - 2.845, y1, xc + 2.845, y2)
            heads.append((min(y1, y2), max(y1, y2)))
        return heads

    # MiM capacitor
    def mim(self, xc, yc, width, height, pitch=0.7):
        """Capm on the caller's met3 plate, via3 grid and met4 top plate."""
        self.box("capm", xc - width / 2, yc - height / 2, xc + width / 2, yc + height / 2)
        self.box("m4", xc - width / 2 + 0.2, yc - height / 2 + 0.2, xc + width / 2 - 0.2, yc + height / 2 - 0.2)
        columns = max(1, int((width - 0.6) / pitch) + 1)
        rows = max(1, int((height - 0.6) / pitch) + 1)
        for i in range(columns):
            for j in range(rows):
                self.square("via3", xc + (i - (columns - 1) / 2) * pitch, yc + (j - (rows - 1) / 2) * pitch, 0.2)


#------------------------------------------------------------------------------
# wiring shared by the drawn cells
#------------------------------------------------------------------------------
def strap(pen, x, y1, y2, bus_y):
    """Mcons up a contact column, met1 over it and a via onto the met2 bus at bus_y."""
    count = int((y2 - y1 - 0.6) / 0.5) + 1
    first = (y1 + y2) / 2 - (count - 1) * 0.25
    for k in range(count):
        pen.square("mcon", x, first + 0.5 * k, 0.17)
    pen.box("m1", x - 0.145, first - 0.145, x + 0.145, first + 0.5 * (count - 1) + 0.145)
    pen.stack(x, bus_y, "m1", "m2")


def gate_bar(pen, gates, y_edge, y_bar, label=None):
    """Gates joined by a poly bar centred at y_bar, contacted under a met1 line."""
    below = y_bar < y_edge
    for x1, x2 in gates:
        pen.box("poly", x1, y_edge, x2, y_bar + (-0.25 if below else 0.25))
    x_low, x_high = gates[0][0], gates[-1][1]
    pen.box("poly", x_low, y_bar - 0.25, x_high, y_bar + 0.25)
    pen.box("npc", x_low - 0.1, y_bar - 0.35, x_high + 0.1, y_bar + 0.35)
    for x1, x2 in gates:
        x = (x1 + x2) / 2
        pen.square("licon", x, y_bar, 0.17)
        pen.box("li", x - 0.125, y_bar - 0.185, x + 0.125, y_bar + 0.185)
        pen.square("mcon", x, y_bar, 0.17)
    pen.box("m1", x_low, y_bar - 0.2, x_high, y_bar + 0.2)
    if label:
        pen.text("m1", label, (x_low + x_high) / 2, y_bar)


def snap(value):
    return round(value / 0.01) * 0.01


def li_drop(pen, x, y_from, y_to):
    pen.box("li", x - 0.085, min(y_from, y_to), x + 0.085, max(y_from, y_to))


def dummy(pen, x, yd, w, length, kind, y_tap):
    """Dummy finger on its own diffusion, gate and both ends down to the tap at y_tap."""
    mos = pen.mos(x, yd, w, [length], kind, implant=False)
    for xc in mos.contacts:
        li_drop(pen, xc, y_tap + 0.17, yd + 1.0)
    x1, x2 = mos.gates[0]
    pen.box("poly", x1, y_tap + 0.8, x2, yd)
    pen.square("licon", (x1 + x2) / 2, y_tap + 1.05, 0.17)
    pen.box("npc", x1 - 0.1, y_tap + 0.7, x2 + 0.1, y_tap + 1.4)
    pen.box("li", mos.contacts[0] - 0.085, y_tap + 0.9, mos.contacts[1] + 0.085, y_tap + 1.2)
    return mos
