#!/usr/bin/env python3
# ----------------------------------------------------------------------
# olexa_core.py  drawn layout of the detector core
# ----------------------------------------------------------------------
import pathlib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "olexa_core.gds"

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
            # met3 and met4 pads need 0.24 um2 on their own
            if layer in ("met3", "met4"):
                margin = max(margin, 0.25 - (x2 - x1) / 2)
            canvas.box(layer, x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def via_point(canvas, x, y, bottom, top, size=0.3):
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


# ======================================================================
# Transistor finger row
# ======================================================================

SD = 0.36          # source/drain column between gates
M1_COLUMN = 0.26   # met1 strip on each column
GATE_GAP = 0.2     # diffusion edge to the gate strap
STRAP = 0.37       # poly strap height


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

    def draw(self):
        c = self.canvas
        c.box("diff", self.x0, self.y0, self.x1, self.y1)
        implant = "nsdm" if self.kind == "n" else "psdm"
        c.box(implant, self.x0 - 0.13, self.y0 - 0.13, self.x1 + 0.13, self.y1 + 0.13)

        # source and drain columns
        ncut = max(1, int((self.w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
        span = (ncut - 1) * 0.34 + 0.17
        yc0 = snap(self.y0 + (self.w - span) / 2)
        for index in range(len(self.gates) + 1):
            x = self.column(index)
            for j in range(ncut):
                c.box("licon", x - 0.085, yc0 + j * 0.34, x + 0.085, yc0 + j * 0.34 + 0.17)
            c.box("li", x - 0.085, yc0 - 0.09, x + 0.085, yc0 + span + 0.09)
            cut_array(c, "mcon", x - 0.085, yc0, x + 0.085, yc0 + span)
            c.box("met1", x - M1_COLUMN / 2, yc0 - 0.06, x + M1_COLUMN / 2, yc0 + span + 0.06)

        # gates and straps
        sb, st = self.strap_y()
        for index in range(len(self.gates)):
            left, right = self.gate_x(index)
            if self.strap == "top":
                c.box("poly", left, self.y0 - 0.13, right, st)
            else:
                c.box("poly", left, sb, right, self.y1 + 0.13)
        for name, first, last in self.groups():
            left = self.gate_x(first)[0]
            right = self.gate_x(last)[1]
            if right - left < 0.45:
                middle = (left + right) / 2
                left, right = snap(middle - 0.225), snap(middle + 0.225)
            c.box("poly", left, sb, right, st)
            cut_array(c, "licon", left + 0.05, sb + 0.1, right - 0.05, st - 0.1)
            c.box("li", left + 0.02, sb + 0.02, right - 0.02, st - 0.02)
            cut_array(c, "mcon", left + 0.1, sb + 0.1, right - 0.1, st - 0.1)
            c.box("met1", left + 0.02, sb + 0.04, right - 0.02, st - 0.04)
        c.box("npc", self.x0, sb - 0.0, self.x1, st + 0.0)

    def column_span(self):
        """Bottom and top of the met1 strip on every column."""
        ncut = max(1, int((self.w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
        span = (ncut - 1) * 0.34 + 0.17
        yc0 = snap(self.y0 + (self.w - span) / 2)
        return snap(yc0 - 0.06), snap(yc0 + span + 0.06)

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
        centre = self.strap_center(name)[0][0] if index == 0 else self.strap_center(name)[-1][0]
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


def tap(canvas, x1, y1, x2, y2, kind="p"):
    """A tap strip with its contacts up to met1."""
    canvas.box("tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.box(implant, x1 - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13)
    cut_array(canvas, "licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    canvas.box("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    cut_array(canvas, "mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    canvas.box("met1", x1 + 0.03, y1 + 0.03, x2 - 0.03, y2 - 0.03)


# ======================================================================
# Poly resistor
# ======================================================================

HEAD = 2.2         # poly beyond the body at each end
RES_CUT = 2.0      # resistor contacts are 0.19 by 2.0


def resistor_implants(canvas, x1, y1, x2, y2):
    """rpm, psdm and npc over resistor poly; rpm is at least 1.27 wide."""
    margin = max(0.2, snap((1.27 - (x2 - x1)) / 2 + GRID))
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
    ncut = max(1, int((w - 0.16 - 0.19) / 0.70 + 1e-6) + 1)
    span = (ncut - 1) * 0.70 + 0.19
    xc0 = snap(x + (w - span) / 2)
    ends = []
    for y_cut in (snap(y - HEAD + 0.1), snap(y + l + HEAD - 0.1 - RES_CUT)):
        for i in range(ncut):
            c.box("licon", xc0 + i * 0.70, y_cut, xc0 + i * 0.70 + 0.19, y_cut + RES_CUT)
        c.box("li", xc0 - 0.08, y_cut - 0.08, xc0 + span + 0.08, y_cut + RES_CUT + 0.08)
        cut_array(c, "mcon", xc0, y_cut, xc0 + span, y_cut + RES_CUT)
        box = (xc0 - 0.08, y_cut - 0.06, xc0 + span + 0.08, y_cut + RES_CUT + 0.06)
        c.box("met1", *box)
        ends.append(box)
    return ends


# ======================================================================
# MIM capacitor
# ======================================================================


def mim(canvas, x, y, w, l):
    """cap_mim_m3_1 of w by l: capm over a met3 plate, via3 to met4 on top.
    Returns the met3 plate and the met4 top boxes."""
    c = canvas
    c.box("capm", x, y, x + w, y + l)
    plate = (x - 0.5, y - 0.5, x + w + 0.5, y + l + 0.5)
    c.box("met3", *plate)
    pitch = 1.2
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


def via(canvas, x, y, bottom, top):
    via_point(canvas, x, y, bottom, top, 0.2)


def stub(canvas, x, y_from, y_to, bottom="met1", top="met2"):
    """A met1 riser from a device to a horizontal line, and its via."""
    vwire(canvas, bottom, x, y_from, y_to)
    via(canvas, x, y_to, bottom, top)


# ======================================================================
# Floorplan (um)
# ======================================================================

L_MIN = 0.15
FINGER_W = 5.0

# detector rows and the channel between them
XD = 2.0
Y_ROW2 = 11.6
Y_ROW1 = 20.0
Y_DNX, Y_VSS_CH, Y_DPX = 17.4, 18.3, 19.2
Y_INNER1, Y_GP1, Y_GN1, Y_SHIELD1, Y_CTR1 = 26.6, 27.4, 28.2, 29.0, 29.8
Y_INNER2, Y_GP2, Y_GN2, Y_SHIELD2, Y_CTR2 = 10.0, 9.2, 8.4, 7.6, 6.8
X_GATE_SHIELD = 1.0
XC = 39.0

# vertical met3 trunks
X_VDD, X_CTR, X_VSS, X_GN, X_GP = -3.0, -2.2, -1.4, -0.6, 0.2
X_DP, X_DN, X_VCAS, X_VCS2, X_TAPR = 44.0, 45.6, 47.2, 48.0, 48.8
X_SHIELDS = (43.2, 44.8, 46.4)

# resistor band
Y_RES = 35.8
Y_DPM, Y_DNM, Y_RR1 = 32.6, 31.8, 31.0
TOP = {"vdd": 59.6, "dp": 60.4, "vss": 61.2, "dn": 62.0, "ib_ref": 62.8,
       "tapp": 63.6, "loop_out": 64.4, "tapr": 65.2, "vcas": 66.0, "vcs2": 66.8}
XL, LOAD_PITCH = 2.0, 2.2
XR, DIV_PITCH = 28.0, 0.9
Y_MIM = 69.2

# bias loop OTA and enable
Y_PROW = -2.0
Y_VDD, Y_IBOTA, Y_TAIL, Y_VCAS, Y_MIR, Y_CTRP = -1.4, -0.6, 0.2, 1.0, 1.8, 2.6
Y_IBG, Y_LOOPIN, Y_TAPRG = 4.4, 5.2, 6.0
Y_NROW = -13.0
Y_MIRG, Y_ENBG, Y_ENG, Y_VCS2G = -7.6, -6.8, -6.0, -5.2
Y_VSSN, Y_CTRN, Y_CTN, Y_ENBN = -14.0, -14.8, -15.6, -16.4


def dummy_resistor(canvas, x, w, l, top_line):
    """An end unit of a resistor array, both heads on vss through met1
    over its body."""
    low, high = resistor(canvas, x, Y_RES, w, l, implants=False)
    canvas.box("met1", low[0], low[1], high[2], high[3])
    xm = snap((high[0] + high[2]) / 2)
    stub(canvas, xm, high[3] - 0.2, top_line("vss", xm))


def units(pattern, names):
    """Two fingers for every letter of pattern."""
    return [names[letter] for letter in pattern for _ in range(2)]


def draw():
    c = Canvas("olexa_core")
    top_x = {}

    def top_line(net, x):
        """Records a connection to a top line and returns its height."""
        top_x.setdefault(net, []).append(x)
        return TOP[net]

    # ==================================================================
    # Detector pairs: two rows, common centroid
    # ==================================================================
    # XM1 (A, gp) and XM2 (B, gn) drain into dpx, the replica halves XM3
    # (C) and XM4 (D) into dnx. Each unit is two fingers around a drain;
    # both rows carry the same drain net in every column, so one met1
    # strip serves a column in both rows.
    gate_of = {"A": "gp", "B": "gn", "C": "ctr", "D": "ctr"}
    drain_of = {"A": "dpx", "B": "dpx", "C": "dnx", "D": "dnx"}
    pattern1 = "ABCDDCBA" * 4
    pattern2 = "BADCCDAB" * 4
    row1 = Row(c, XD, Y_ROW1, FINGER_W, L_MIN, ["dl"] * 2 + units(pattern1, gate_of) + ["dr"] * 2, "n", "top")
    row2 = Row(c, XD, Y_ROW2, FINGER_W, L_MIN, ["dl"] * 2 + units(pattern2, gate_of) + ["dr"] * 2, "n", "bottom")
    last = len(row1.gates)
    for row in (row1, row2):
        row.tie("dl", 0)
        row.tie("dr", last)

    column_net = ["vss"] * (last + 1)
    for unit, letter in enumerate(pattern1):
        assert drain_of[letter] == drain_of[pattern2[unit]]
        column_net[3 + 2 * unit] = drain_of[letter]
    channel = {"dpx": Y_DPX, "vss": Y_VSS_CH, "dnx": Y_DNX}
    bottom2, top2 = row2.column_span()
    bottom1, top1 = row1.column_span()
    for index, net in enumerate(column_net):
        x = row1.column(index)
        c.box("met1", x - M1_COLUMN / 2, top2 - 0.1, x + M1_COLUMN / 2, bottom1 + 0.1)
        via(c, x, channel[net], "met1", "met2")

    # substrate taps beside the rows
    x_tap_left = XD - 1.0
    x_tap_right = row1.x1 + 0.5
    for x in (x_tap_left, x_tap_right):
        tap(c, x, Y_ROW2, x + 0.5, Y_ROW1 + FINGER_W, "p")
        via(c, x + 0.25, Y_VSS_CH, "met1", "met2")

    # A tap along the channel keeps the middle of the rows within 15 um
    # of the substrate contact; its li reaches met1 only on vss columns.
    y_tap = Y_VSS_CH - 0.25
    c.box("tap", XD + 0.3, y_tap, row1.x1 - 0.3, y_tap + 0.5)
    c.box("psdm", XD + 0.17, y_tap - 0.13, row1.x1 - 0.17, y_tap + 0.63)
    cut_array(c, "licon", XD + 0.42, y_tap + 0.12, row1.x1 - 0.42, y_tap + 0.38)
    c.box("li", XD + 0.34, y_tap + 0.04, row1.x1 - 0.34, y_tap + 0.46)
    for index, net in enumerate(column_net):
        if net == "vss" and 0 < index < last:
            x = row1.column(index)
            c.box("mcon", x - 0.085, y_tap + 0.165, x + 0.085, y_tap + 0.335)

    hwire(c, "met2", X_VSS, x_tap_right + 0.25, Y_VSS_CH, 0.5)
    hwire(c, "met2", XD, XC + 4.5, Y_DPX, 0.5)
    hwire(c, "met2", XD, XC + 4.5, Y_DNX, 0.5)

    # gate buses: row 1 above, row 2 below, joined at the left
    buses1 = {"gp": Y_GP1, "gn": Y_GN1, "ctr": Y_CTR1}
    buses2 = {"gp": Y_GP2, "gn": Y_GN2, "ctr": Y_CTR2}
    trunk = {"gp": X_GP, "gn": X_GN, "ctr": X_CTR}
    for row, buses in ((row1, buses1), (row2, buses2)):
        for net, y in buses.items():
            for x, y_strap in row.strap_center(net):
                stub(c, x, y_strap, y)
            hwire(c, "met2", trunk[net], row.x1, y)
            via(c, trunk[net], y, "met2", "met3")
    vwire(c, "met3", X_GP, Y_GP2, Y_GP1)
    vwire(c, "met3", X_GN, Y_GN2, Y_GN1)

    # vss lines on both sides of the gp and gn lines: the carrier on them
    # reaches the replica gates as little as it can, and gp and gn see
    # alike neighbours.
    for row, y in ((row1, Y_SHIELD1), (row2, Y_SHIELD2)):
        hwire(c, "met2", X_VSS, row.x1, y)
        via(c, X_VSS, y, "met2", "met3")
    for row, y in ((row1, Y_INNER1), (row2, Y_INNER2)):
        hwire(c, "met2", X_GATE_SHIELD, row.x1, y)
        via(c, X_GATE_SHIELD, y, "met2", "met3")
    vwire(c, "met3", X_GATE_SHIELD, Y_INNER2, Y_INNER1)
    for x in (x_tap_left, x_tap_right):
        via(c, x + 0.25, Y_INNER1, "met1", "met2")
        via(c, x + 0.25, Y_INNER2, "met1", "met2")
        c.box("met1", x + 0.1, Y_INNER2, x + 0.4, Y_INNER1)

    # ==================================================================
    # Cascodes XM15 (dp) and XM16 (dn) beside the pairs
    # ==================================================================
    cas1 = Row(c, XC, Y_ROW1, FINGER_W, L_MIN, ["vcas"] * 8, "n", "top")
    cas2 = Row(c, XC, Y_ROW2, FINGER_W, L_MIN, ["vcas"] * 8, "n", "bottom")
    y_dp_line = Y_ROW1 + FINGER_W / 2
    y_dn_line = Y_ROW2 + FINGER_W / 2
    for index in range(9):
        x = cas1.column(index)
        if index % 2 == 0:
            stub(c, x, bottom1 + 0.1, Y_DPX)
            stub(c, x, top2 - 0.1, Y_DNX)
        else:
            via(c, x, y_dp_line, "met1", "met2")
            via(c, x, y_dn_line, "met1", "met2")
    hwire(c, "met2", cas1.column(1), X_DP, y_dp_line)
    hwire(c, "met2", cas2.column(1), X_DN, y_dn_line)
    via(c, X_DP, y_dp_line, "met2", "met3")
    via(c, X_DN, y_dn_line, "met2", "met3")
    for row, y in ((cas1, Y_GP1), (cas2, Y_GP2)):
        x, y_strap = row.strap_center("vcas")[0]
        stub(c, x, y_strap, y)
        hwire(c, "met2", x, X_VCAS, y)
        via(c, X_VCAS, y, "met2", "met3")

    # ==================================================================
    # Loads and reference segments: one array of ten units
    # ==================================================================
    # L1 at 0 2 7 9, L2 at 1 3 6 8 and the reference at 4 5 share one
    # centroid. Top and bottom nets of each unit:
    loads = [("vdd", "dpm"), ("vdd", "dnm"), ("dp", "dpm"), ("dn", "dnm"), ("vdd", "rr1"),
             ("ib_ref", "rr1"), ("dn", "dnm"), ("dp", "dpm"), ("vdd", "dnm"), ("vdd", "dpm")]
    load_w, load_l = 1.41, 20.5
    bottom_bus = {"dpm": Y_DPM, "dnm": Y_DNM, "rr1": Y_RR1}
    for index, (top_net, bottom_net) in enumerate(loads):
        x = XL + index * LOAD_PITCH
        low, high = resistor(c, x, Y_RES, load_w, load_l, implants=False)
        xm = snap((low[0] + low[2]) / 2)
        stub(c, xm, low[1] + 0.2, bottom_bus[bottom_net])
        stub(c, xm, high[3] - 0.2, top_line(top_net, xm))
    for x in (XL - LOAD_PITCH, XL + 10 * LOAD_PITCH):
        dummy_resistor(c, x, load_w, load_l, top_line)
    resistor_implants(c, XL - LOAD_PITCH, Y_RES - HEAD, XL + 10 * LOAD_PITCH + load_w, Y_RES + load_l + HEAD)
    for net, y in bottom_bus.items():
        hwire(c, "met2", XL + 0.5, XL + 9 * LOAD_PITCH + 1.0, y)

    # ==================================================================
    # Sense dividers and cascode bias resistors
    # ==================================================================
    # Each chain snakes through neighbouring units, joined alternately at
    # the bottom and the top; taps and ends come out at the top.
    chains = [["vcas", None, "vcs2"],                                  # XRCS1-2
              ["dp"] + [None] * 5 + ["tapp"] + [None] * 3 + ["vss"],       # XRDP1-10
              ["dn"] + [None] * 5 + ["loop_out"] + [None] * 3 + ["vss"],   # XRDN1-10
              ["ib_ref"] + [None] * 11 + ["tapr"] + [None] * 7 + ["vss"]]  # XRDR1-20
    div_w, div_l = 0.35, 19.16
    position = 0
    for nodes in chains:
        heads = []
        for _ in range(len(nodes) - 1):
            x = XR + position * DIV_PITCH
            heads.append(resistor(c, x, Y_RES, div_w, div_l, implants=False))
            position += 1
        for node, net in enumerate(nodes):
            # node k joins segments k-1 and k; even nodes sit at the top
            end = 1 if node % 2 == 0 else 0
            joined = [heads[k][end] for k in (node - 1, node) if 0 <= k < len(heads)]
            x1 = min(box[0] for box in joined)
            x2 = max(box[2] for box in joined)
            c.box("met1", x1, joined[0][1], x2, joined[0][3])
            if net:
                xm = snap((joined[0][0] + joined[0][2]) / 2)
                stub(c, xm, joined[0][3] - 0.2, top_line(net, xm))
    for x in (XR - DIV_PITCH, XR + position * DIV_PITCH):
        dummy_resistor(c, x, div_w, div_l, top_line)
    resistor_implants(c, XR - DIV_PITCH, Y_RES - HEAD, XR + position * DIV_PITCH + div_w, Y_RES + div_l + HEAD)

    # ==================================================================
    # Sense divider MIM pairs above the top lines
    # ==================================================================
    mims = [("dn", "loop_out", 4, 4), ("loop_out", "vss", 4, 6),
            ("ib_ref", "tapr", 4, 4), ("tapr", "vss", 4, 6)]
    for index, (top_net, bottom_net, w, l) in enumerate(mims):
        x = 2.0 + index * 6.5
        plate, top = mim(c, x, Y_MIM, w, l)
        x_top = x + w / 2 + 1.0
        x_plate = x + w / 2 - 1.0
        vwire(c, "met4", x_top, top_line(top_net, x_top), Y_MIM + 1.0, 0.6)
        via(c, x_top, TOP[top_net], "met2", "met4")
        vwire(c, "met3", x_plate, top_line(bottom_net, x_plate), plate[1] + 0.3, 0.6)
        via(c, x_plate, TOP[bottom_net], "met2", "met3")

    # ==================================================================
    # Bias loop OTA: PMOS rows in one well
    # ==================================================================
    # P1: XM5 (4 fingers), XM6 (16) and XM17 (2) share gate ib_ota and
    # source vdd.
    prow1 = Row(c, XD, Y_PROW, FINGER_W, L_MIN, ["ib_ota"] * 22, "p", "top")
    p1_net = ["vdd", "ib_ota"] * 2 + ["vdd"] + ["tail", "vdd"] * 8 + ["vcas", "vdd"]
    # P2: XM7 (A, loop_in) and XM8 (B, tapr) as ABBA around shared tail
    # sources, two dummies at each end.
    p2_gates = ["dl"] * 2 + units("ABBA", {"A": "loop_in", "B": "tapr"}) + ["dr"] * 2
    prow2 = Row(c, 15.0, Y_PROW, FINGER_W, L_MIN, p2_gates, "p", "top")
    p2_net = ["tail"] * 3 + ["mir", "tail", "ctr", "tail", "ctr", "tail", "mir"] + ["tail"] * 3
    prow2.tie("dl", 0)
    prow2.tie("dr", 12)
    over_p = {"vdd": Y_VDD, "ib_ota": Y_IBOTA, "tail": Y_TAIL, "vcas": Y_VCAS, "mir": Y_MIR, "ctr": Y_CTRP}
    for row, nets in ((prow1, p1_net), (prow2, p2_net)):
        for index, net in enumerate(nets):
            via(c, row.column(index), over_p[net], "met1", "met2")

    # XM11, enable inverter PMOS
    xm11 = Row(c, 23.0, 1.5, 1.0, L_MIN, ["en"], "p", "top")
    _, t11 = xm11.column_span()
    vwire(c, "met1", xm11.column(0), Y_VDD, t11 - 0.15, M1_COLUMN)
    via(c, xm11.column(0), Y_VDD, "met1", "met2")

    # n-tap and well
    tap(c, 1.8, -3.2, 23.9, -2.7, "n")
    b_p1, _ = prow1.column_span()
    vwire(c, "met1", prow1.column(0), -2.95, b_p1 + 0.15, M1_COLUMN)
    c.box("nwell", 1.3, -3.5, 24.4, 3.4)

    # lines over the PMOS rows
    hwire(c, "met2", X_VDD, xm11.column(0), Y_VDD)
    via(c, X_VDD, Y_VDD, "met2", "met3")
    hwire(c, "met2", 1.2, prow1.column(3), Y_IBOTA)
    hwire(c, "met2", prow1.column(5), prow2.column(12), Y_TAIL)
    hwire(c, "met2", prow1.column(21), X_VCAS, Y_VCAS)
    via(c, X_VCAS, Y_VCAS, "met2", "met3")
    hwire(c, "met2", 14.4, prow2.column(9), Y_MIR)
    hwire(c, "met2", X_CTR, prow2.column(7), Y_CTRP)
    via(c, X_CTR, Y_CTRP, "met2", "met3")

    # gate lines above the PMOS rows
    x_ib, y_strap = prow1.strap_center("ib_ota")[0]
    stub(c, x_ib, y_strap, Y_IBG)
    hwire(c, "met2", 1.2, x_ib, Y_IBG)
    via(c, 1.2, Y_IBG, "met2", "met3")
    via(c, 1.2, Y_IBOTA, "met2", "met3")
    vwire(c, "met3", 1.2, Y_IBOTA, Y_IBG)
    loop_in = prow2.strap_center("loop_in")
    for x, y_strap in loop_in:
        stub(c, x, y_strap, Y_LOOPIN)
    hwire(c, "met2", loop_in[0][0], loop_in[-1][0], Y_LOOPIN)
    x_tapr, y_strap = prow2.strap_center("tapr")[0]
    stub(c, x_tapr, y_strap, Y_TAPRG)
    hwire(c, "met2", x_tapr, X_TAPR, Y_TAPRG)
    via(c, X_TAPR, Y_TAPRG, "met2", "met3")

    # ==================================================================
    # NMOS: mirror load, cascode bias diode, enable
    # ==================================================================
    n_mirror = Row(c, 2.0, Y_NROW, 4.0, 1.0, ["mir", "mir"], "n", "top")       # XM9, XM10
    n_diode = Row(c, 7.0, Y_NROW, 2.0, 1.0, ["vcs2"], "n", "top")              # XM18
    n_hold = Row(c, 10.0, Y_NROW, 1.0, L_MIN, ["enb", "enb"], "n", "top")      # XM13, XM14
    n_inv = Row(c, 13.0, Y_NROW, 0.5, L_MIN, ["en"], "n", "top")               # XM12
    n_mirror.tie("mir", 0)
    n_diode.tie("vcs2", 0)
    below = {"vss": Y_VSSN, "ctr": Y_CTRN, "ct": Y_CTN, "enb": Y_ENBN}
    for row, nets in ((n_mirror, [None, "vss", "ctr"]), (n_diode, [None, "vss"]),
                      (n_hold, ["ct", "vss", "ctr"]), (n_inv, ["enb", "vss"])):
        bottom, _ = row.column_span()
        for index, net in enumerate(nets):
            if net:
                stub(c, row.column(index), bottom + 0.15, below[net])
    for row, net, y in ((n_mirror, "mir", Y_MIRG), (n_diode, "vcs2", Y_VCS2G),
                        (n_hold, "enb", Y_ENBG), (n_inv, "en", Y_ENG)):
        x, y_strap = row.strap_center(net)[0]
        stub(c, x, y_strap, y)

    tap(c, 1.5, -17.6, 15.0, -17.1, "p")
    stub(c, 1.8, -17.35, Y_VSSN)

    # lines above the NMOS rows
    x_mir = n_mirror.strap_center("mir")[0][0]
    hwire(c, "met2", x_mir, 14.4, Y_MIRG)
    via(c, 14.4, Y_MIRG, "met2", "met3")
    via(c, 14.4, Y_MIR, "met2", "met3")
    vwire(c, "met3", 14.4, Y_MIRG, Y_MIR)
    x_vcs2 = n_diode.strap_center("vcs2")[0][0]
    hwire(c, "met2", x_vcs2, X_VCS2, Y_VCS2G)
    via(c, X_VCS2, Y_VCS2G, "met2", "met3")

    # enable: en and enb between the inverter halves
    x_enb = 24.2
    x_en, y_en_strap = xm11.strap_center("en")[0]
    hwire(c, "met1", xm11.column(1), x_enb, 2.0)
    via(c, x_enb, 2.0, "met1", "met3")
    vwire(c, "met3", x_enb, Y_ENBN, 2.0)
    for y in (Y_ENBG, Y_ENBN):
        via(c, x_enb, y, "met2", "met3")
    hwire(c, "met2", n_hold.strap_center("enb")[0][0], x_enb, Y_ENBG)
    hwire(c, "met2", n_inv.column(0), x_enb, Y_ENBN)
    via(c, x_en, y_en_strap, "met1", "met3")
    vwire(c, "met3", x_en, Y_ENG, y_en_strap)
    via(c, x_en, Y_ENG, "met2", "met3")
    hwire(c, "met2", n_inv.strap_center("en")[0][0], x_en, Y_ENG)

    # ==================================================================
    # Centre tap: 1k, 2 pF MIM, compensation MIM
    # ==================================================================
    x_rct = 30.0
    low, high = resistor(c, x_rct, -12.0, 2.85, 3.2)
    x_low = snap((low[0] + low[2]) / 2)
    stub(c, x_low, low[1] + 0.2, Y_CTN)
    via(c, x_low, high[1] + 1.0, "met1", "met3")
    vwire(c, "met3", x_low, Y_CTRN, high[1] + 1.0)
    via(c, x_low, Y_CTRN, "met2", "met3")

    plate, top = mim(c, 51.0, -2.0, 32.0, 32.0)                    # XCCT
    vwire(c, "met4", 52.0, Y_CTN, -1.0, 1.0)
    via(c, 52.0, Y_CTN, "met2", "met4")
    vwire(c, "met3", 55.0, Y_VSSN, plate[1] + 0.3, 1.0)
    via(c, 55.0, Y_VSSN, "met2", "met3")

    plate, top = mim(c, 61.0, -13.0, 8.0, 8.0)                     # XCCR
    vwire(c, "met4", 67.0, Y_CTRN, -12.0, 0.6)
    via(c, 67.0, Y_CTRN, "met2", "met4")
    vwire(c, "met3", 62.0, Y_VSSN, plate[1] + 0.3, 0.6)
    via(c, 62.0, Y_VSSN, "met2", "met3")

    hwire(c, "met2", X_VSS, 62.0, Y_VSSN)
    hwire(c, "met2", X_CTR, 67.0, Y_CTRN)
    hwire(c, "met2", n_hold.column(0), 52.0, Y_CTN)
    for x, y in ((X_VSS, Y_VSSN), (X_CTR, Y_CTRN)):
        via(c, x, y, "met2", "met3")

    # ==================================================================
    # Trunks
    # ==================================================================
    via(c, X_VSS, Y_VSS_CH, "met2", "met3")
    via(c, X_VSS, top_line("vss", X_VSS), "met2", "met3")
    vwire(c, "met3", X_VSS, Y_VSSN, TOP["vss"])
    via(c, X_VDD, top_line("vdd", X_VDD), "met2", "met3")
    vwire(c, "met3", X_VDD, Y_VDD, TOP["vdd"])
    vwire(c, "met3", X_CTR, Y_CTRN, Y_CTR1)
    # The dp trunk starts as low as the dn trunk, so both load their
    # nets alike.
    for x, y_low, net in ((X_DP, y_dn_line, "dp"), (X_DN, y_dn_line, "dn"), (X_VCAS, Y_VCAS, "vcas"),
                          (X_VCS2, Y_VCS2G, "vcs2"), (X_TAPR, Y_TAPRG, "tapr")):
        vwire(c, "met3", x, y_low, top_line(net, x))
        via(c, x, TOP[net], "met2", "met3")

    # vss shields on both sides of the dp and dn trunks
    for x in X_SHIELDS:
        vwire(c, "met3", x, y_dn_line, top_line("vss", x))
        via(c, x, TOP["vss"], "met2", "met3")

    # top lines, each as long as its connections
    for net, xs in top_x.items():
        hwire(c, "met2", min(xs), max(xs), TOP[net])

    # ==================================================================
    # Ports
    # ==================================================================
    ports = [("met2", min(top_x[net]), TOP[net], net) for net in ("vdd", "vss", "dp", "dn", "ib_ref", "loop_out")]
    ports += [("met3", X_GP, Y_VSS_CH, "gp"), ("met3", X_GN, Y_VSS_CH, "gn"), ("met3", X_CTR, Y_VSS_CH, "ctr"),
              ("met4", 67.0, 14.0, "ct"), ("met2", 1.5, Y_IBG, "ib_ota"),
              ("met2", loop_in[0][0], Y_LOOPIN, "loop_in"), ("met2", 15.0, Y_ENG, "en")]
    for layer, x, y, name in ports:
        c.label(layer, x, y, name)
    return c


if __name__ == "__main__":
    draw().write(OUT)
    print(f"wrote {OUT.relative_to(ROOT)}")
