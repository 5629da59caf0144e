# ----------------------------------------------------------------------
# primitives.py  device and wiring primitives for the drawn blocks
# ----------------------------------------------------------------------
import klayout.db as db

# ======================================================================
# Kit layers (GDS layer, datatype)
# ======================================================================

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "rpm":     (86, 20),
    "capm":    (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """One flat cell, drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.text_index = {key: self.layout.layer(*pair) for key, pair in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, x, y, text):
        self.cell.shapes(self.text_index[layer]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# ======================================================================
# Contact stacks
# ======================================================================

# cut size, spacing, lower enclosure, upper enclosure (the larger of the
# two-sided rules, so both sides meet it)
CUTS = {
    "licon": (0.17, 0.17, 0.08, 0.08),
    "mcon":  (0.17, 0.19, 0.08, 0.06),
    "via1":  (0.15, 0.17, 0.085, 0.085),
    "via2":  (0.20, 0.20, 0.085, 0.065),
    "via3":  (0.20, 0.20, 0.09, 0.065),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_BELOW = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3"}
PAD_HALF = 0.25   # met3 and met4 pads need 0.24 um2 on their own


def cut_array(canvas, cut, x1, y1, x2, y2):
    """Fills a box with as many cuts as fit, centred."""
    size, space, _, _ = CUTS[cut]
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2)
    y0 = snap((y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            canvas.box(cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def via_stack(canvas, x1, y1, x2, y2, bottom, top):
    """Cuts and metal from layer bottom up to layer top over one box.

    The box is the cut area; every metal gets its enclosure around it."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut = CUT_BELOW[upper]
        _, _, below, above = CUTS[cut]
        cut_array(canvas, cut, x1, y1, x2, y2)
        for layer, margin in ((lower, below), (upper, above)):
            if layer in ("met3", "met4"):
                margin = max(margin, PAD_HALF - (x2 - x1) / 2)
            canvas.box(layer, x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def via(canvas, x, y, bottom, top, size=0.2):
    """A stack centred on a point, at least one cut of every level."""
    half = size / 2
    via_stack(canvas, x - half, y - half, x + half, y + half, bottom, top)


# ======================================================================
# Wires
# ======================================================================

WIDTH = {"li": 0.17, "met1": 0.3, "met2": 0.3, "met3": 0.4, "met4": 0.4}


def hwire(canvas, layer, x1, x2, y, width=None):
    half = (width or WIDTH[layer]) / 2
    canvas.box(layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def vwire(canvas, layer, x, y1, y2, width=None):
    half = (width or WIDTH[layer]) / 2
    canvas.box(layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)


def stub(canvas, x, y_from, y_to, bottom="met1", top="met2"):
    """A riser from a device to a horizontal line, and its via."""
    vwire(canvas, bottom, x, y_from, y_to)
    via(canvas, x, y_to, bottom, top)


# ======================================================================
# Transistor finger row
# ======================================================================

SD = 0.36          # source/drain column between gates
M1_COLUMN = 0.26   # met1 strip on each column
GATE_GAP = 0.2     # diffusion edge to the gate strap
STRAP = 0.37       # poly strap height
IMPLANT = 0.13     # implant enclosure and poly endcap
SD_CUT_PITCH = 0.34
STRAP_MIN = 0.45   # shortest poly strap that holds a licon


def units(pattern, names, fingers=2):
    """Gate names of a row, fingers for every letter of pattern."""
    return [names[letter] for letter in pattern for _ in range(fingers)]


class Row:
    """A finger row: columns of source/drain between vertical gates.

    gates lists one gate group name per finger; neighbouring fingers of
    one group share a poly strap. The strap runs on the side given by
    strap ("top" or "bottom")."""

    def __init__(self, canvas, x0, y0, w, l, gates, kind="n", strap="top"):
        self.canvas, self.x0, self.y0, self.w, self.l = canvas, x0, y0, w, l
        self.gates, self.kind, self.strap = gates, kind, strap
        self.pitch = snap(SD + l)
        self.x1 = snap(x0 + len(gates) * self.pitch + SD)
        self.y1 = snap(y0 + w)
        self.draw()

    def column(self, index):
        return snap(self.x0 + SD / 2 + index * self.pitch)

    def gate_x(self, index):
        left = snap(self.x0 + SD + index * self.pitch)
        return left, snap(left + self.l)

    def groups(self):
        """(name, first finger, last finger) of each run of one group."""
        runs = []
        for index, name in enumerate(self.gates):
            if runs and runs[-1][0] == name and runs[-1][2] == index - 1:
                runs[-1][2] = index
            else:
                runs.append([name, index, index])
        return [tuple(run) for run in runs]

    def strap_y(self):
        """Bottom and top of the poly strap."""
        if self.strap == "top":
            bottom = snap(self.y1 + GATE_GAP)
            return bottom, snap(bottom + STRAP)
        top = snap(self.y0 - GATE_GAP)
        return snap(top - STRAP), top

    def contacts(self):
        """Number, span and bottom of the licon column on diffusion."""
        ncut = max(1, int((self.w - 0.12 - 0.17) / SD_CUT_PITCH + 1e-6) + 1)
        span = (ncut - 1) * SD_CUT_PITCH + 0.17
        return ncut, span, snap(self.y0 + (self.w - span) / 2)

    def column_span(self):
        """Bottom and top of the met1 strip on every column."""
        _, span, yc0 = self.contacts()
        return snap(yc0 - 0.06), snap(yc0 + span + 0.06)

    def draw(self):
        c = self.canvas
        c.box("diff", self.x0, self.y0, self.x1, self.y1)
        implant = "nsdm" if self.kind == "n" else "psdm"
        c.box(implant, self.x0 - IMPLANT, self.y0 - IMPLANT, self.x1 + IMPLANT, self.y1 + IMPLANT)

        # source and drain columns
        ncut, span, yc0 = self.contacts()
        for index in range(len(self.gates) + 1):
            x = self.column(index)
            for j in range(ncut):
                y = yc0 + j * SD_CUT_PITCH
                c.box("licon", x - 0.085, y, x + 0.085, y + 0.17)
            c.box("li", x - 0.085, yc0 - 0.09, x + 0.085, yc0 + span + 0.09)
            cut_array(c, "mcon", x - 0.085, yc0, x + 0.085, yc0 + span)
            c.box("met1", x - M1_COLUMN / 2, yc0 - 0.06, x + M1_COLUMN / 2, yc0 + span + 0.06)

        # gates and straps
        sb, st = self.strap_y()
        for index in range(len(self.gates)):
            left, right = self.gate_x(index)
            if self.strap == "top":
                c.box("poly", left, self.y0 - IMPLANT, right, st)
            else:
                c.box("poly", left, sb, right, self.y1 + IMPLANT)
        for name, first, last in self.groups():
            left = self.gate_x(first)[0]
            right = self.gate_x(last)[1]
            if right - left < STRAP_MIN:
                middle = (left + right) / 2
                left, right = snap(middle - STRAP_MIN / 2), snap(middle + STRAP_MIN / 2)
            c.box("poly", left, sb, right, st)
            cut_array(c, "licon", left + 0.05, sb + 0.1, right - 0.05, st - 0.1)
            c.box("li", left + 0.02, sb + 0.02, right - 0.02, st - 0.02)
            cut_array(c, "mcon", left + 0.1, sb + 0.1, right - 0.1, st - 0.1)
            c.box("met1", left + 0.02, sb + 0.04, right - 0.02, st - 0.04)
        c.box("npc", self.x0, sb, self.x1, st)

    def tie(self, name, index):
        """Joins the strap of one group to a neighbouring column (diodes,
        dummies)."""
        sb, st = self.strap_y()
        bottom, top = self.column_span()
        x = self.column(index)
        half = M1_COLUMN / 2
        if self.strap == "top":
            self.canvas.box("met1", x - half, top - 0.1, x + half, st - 0.04)
        else:
            self.canvas.box("met1", x - half, sb + 0.04, x + half, bottom + 0.1)
        centres = self.strap_center(name)
        centre = centres[0][0] if index == 0 else centres[-1][0]
        self.canvas.box("met1", min(x, centre) - half, sb + 0.04, max(x, centre) + half, st - 0.04)

    def strap_center(self, name):
        """Centre points of the straps of one group."""
        sb, st = self.strap_y()
        points = []
        for group, first, last in self.groups():
            if group == name:
                left = self.gate_x(first)[0]
                right = self.gate_x(last)[1]
                points.append((snap((left + right) / 2), snap((sb + st) / 2)))
        return points


# ======================================================================
# Substrate and well taps
# ======================================================================


def tap(canvas, x1, y1, x2, y2, kind="p", top="met1"):
    """A tap strip with its contacts up to li or met1."""
    canvas.box("tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.box(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    cut_array(canvas, "licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    canvas.box("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    if top == "met1":
        cut_array(canvas, "mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
        canvas.box("met1", x1 + 0.03, y1 + 0.03, x2 - 0.03, y2 - 0.03)


# ======================================================================
# Poly resistor
# ======================================================================

HEAD = 2.2         # poly beyond the body at each end
RES_CUT = 2.0      # resistor contacts are 0.19 by 2.0
RES_CUT_PITCH = 0.70
RPM_MIN = 1.27     # narrowest rpm


def resistor_implants(canvas, x1, y1, x2, y2):
    """rpm, psdm and npc over resistor poly."""
    margin = max(0.2, snap((RPM_MIN - (x2 - x1)) / 2 + GRID))
    for layer in ("rpm", "psdm", "npc"):
        canvas.box(layer, x1 - margin, y1 - 0.2, x2 + margin, y2 + 0.2)


def resistor(canvas, x, y, w, l, implants=True):
    """A vertical res_high_po body of w by l from (x, y), heads above and
    below. Returns the met1 contact boxes (bottom, top)."""
    c = canvas
    c.box("poly", x, y - HEAD, x + w, y + l + HEAD)
    c.box("polyres", x, y, x + w, y + l)
    if implants:
        resistor_implants(c, x, y - HEAD, x + w, y + l + HEAD)
    ncut = max(1, int((w - 0.16 - 0.19) / RES_CUT_PITCH + 1e-6) + 1)
    span = (ncut - 1) * RES_CUT_PITCH + 0.19
    xc0 = snap(x + (w - span) / 2)
    ends = []
    for y_cut in (snap(y - HEAD + 0.1), snap(y + l + HEAD - 0.1 - RES_CUT)):
        for i in range(ncut):
            x_cut = xc0 + i * RES_CUT_PITCH
            c.box("licon", x_cut, y_cut, x_cut + 0.19, y_cut + RES_CUT)
        c.box("li", xc0 - 0.08, y_cut - 0.08, xc0 + span + 0.08, y_cut + RES_CUT + 0.08)
        cut_array(c, "mcon", xc0, y_cut, xc0 + span, y_cut + RES_CUT)
        box = (xc0 - 0.08, y_cut - 0.06, xc0 + span + 0.08, y_cut + RES_CUT + 0.06)
        c.box("met1", *box)
        ends.append(box)
    return ends


def dummy_resistor(canvas, x, y, w, l):
    """An end unit of a resistor array without implants, its heads joined
    by met1 over the body. Returns the met1 contact boxes (bottom, top)."""
    low, high = resistor(canvas, x, y, w, l, implants=False)
    canvas.box("met1", low[0], low[1], high[2], high[3])
    return low, high


# ======================================================================
# MIM capacitor
# ======================================================================

MIM_PLATE = 0.5    # met3 plate beyond capm
MIM_VIA_PITCH = 1.2


def mim(canvas, x, y, w, l):
    """cap_mim_m3_1 of w by l: capm over a met3 plate, via3 to met4 on top.
    Returns the met3 plate and the met4 top boxes."""
    c = canvas
    c.box("capm", x, y, x + w, y + l)
    plate = (x - MIM_PLATE, y - MIM_PLATE, x + w + MIM_PLATE, y + l + MIM_PLATE)
    c.box("met3", *plate)
    pitch = MIM_VIA_PITCH
    nx = max(1, int((w - 0.8) / pitch) + 1)
    ny = max(1, int((l - 0.8) / pitch) + 1)
    x0 = snap(x + w / 2 - ((nx - 1) * pitch + 0.2) / 2)
    y0 = snap(y + l / 2 - ((ny - 1) * pitch + 0.2) / 2)
    for i in range(nx):
        for j in range(ny):
            c.box("via3", x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + 0.2, y0 + j * pitch + 0.2)
    top = (x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)
    c.box("met4", *top)
    return plate, top
