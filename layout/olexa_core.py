#!/usr/bin/env python3
# ----------------------------------------------------------------------
# olexa_core.py  drawn layout of the detector core
# ----------------------------------------------------------------------
import pathlib

from primitives import (HEAD, M1_COLUMN, Canvas, Row, dummy_resistor, hwire, mim, resistor,
                        resistor_implants, snap, stub, tap, units, via, vwire)

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "olexa_core.gds"

# ======================================================================
# Floorplan (um)
# ======================================================================

L_MIN = 0.15
L_MIRROR = 0.5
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
Y_VDD, Y_IBOTA, Y_TAIL, Y_VCAS, Y_MIR, Y_CTP = -1.4, -0.6, 0.2, 1.0, 1.8, 2.6
Y_IBG, Y_LOOPIN, Y_TAPRG = 4.4, 5.2, 6.0
Y_NROW = -13.0
Y_MIRG, Y_ENBG, Y_ENG, Y_VCS2G = -7.6, -6.8, -6.0, -5.2
Y_VSSN, Y_CTRN, Y_CTN, Y_ENBN = -14.0, -14.8, -15.6, -16.4


def vss_dummy(canvas, x, w, l, top_line):
    """An end unit of a resistor array with both heads on vss."""
    _, high = dummy_resistor(canvas, x, Y_RES, w, l)
    xm = snap((high[0] + high[2]) / 2)
    stub(canvas, xm, high[3] - 0.2, top_line("vss", xm))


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
    tap(c, XD + 0.3, y_tap, row1.x1 - 0.3, y_tap + 0.5, "p", top="li")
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
        vss_dummy(c, x, load_w, load_l, top_line)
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
        vss_dummy(c, x, div_w, div_l, top_line)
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
    # P1: XM5 (2 fingers), XM6 (6) and XM17 (1) share gate ib_ota and
    # source vdd, at L_MIRROR.
    prow1 = Row(c, XD, Y_PROW, FINGER_W, L_MIRROR, ["ib_ota"] * 9, "p", "top")
    p1_net = ["vdd", "ib_ota", "vdd"] + ["tail", "vdd"] * 3 + ["vcas"]
    # P2: XM7 (A, loop_in) and XM8 (B, tapr) as ABBA around shared tail
    # sources, two dummies at each end.
    p2_gates = ["dl"] * 2 + units("ABBA", {"A": "loop_in", "B": "tapr"}) + ["dr"] * 2
    prow2 = Row(c, 15.0, Y_PROW, FINGER_W, L_MIN, p2_gates, "p", "top")
    p2_net = ["tail"] * 3 + ["mir", "tail", "ct", "tail", "ct", "tail", "mir"] + ["tail"] * 3
    prow2.tie("dl", 0)
    prow2.tie("dr", 12)
    over_p = {"vdd": Y_VDD, "ib_ota": Y_IBOTA, "tail": Y_TAIL, "vcas": Y_VCAS, "mir": Y_MIR, "ct": Y_CTP}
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
    hwire(c, "met2", 1.2, prow1.column(1), Y_IBOTA)
    hwire(c, "met2", prow1.column(3), prow2.column(12), Y_TAIL)
    hwire(c, "met2", prow1.column(9), X_VCAS, Y_VCAS)
    via(c, X_VCAS, Y_VCAS, "met2", "met3")
    hwire(c, "met2", 14.4, prow2.column(9), Y_MIR)
    hwire(c, "met2", prow2.column(5), prow2.column(7), Y_CTP)

    # OTA output down to the ct line
    x_ct = prow2.column(7)
    via(c, x_ct, Y_CTP, "met2", "met3")
    vwire(c, "met3", x_ct, Y_CTN, Y_CTP)
    via(c, x_ct, Y_CTN, "met2", "met3")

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
    # XM9 (4 fingers) and XM10 (4) share the middle source.
    n_mirror = Row(c, 2.0, Y_NROW, 4.0, L_MIRROR, ["mir"] * 8, "n", "top")  # XM9, XM10
    n_diode = Row(c, 10.5, Y_NROW, 2.0, 1.0, ["vcs2"], "n", "top")            # XM18
    n_hold = Row(c, 13.5, Y_NROW, 1.0, L_MIN, ["enb", "enb"], "n", "top")     # XM13, XM14
    n_inv = Row(c, 16.5, Y_NROW, 0.5, L_MIN, ["en"], "n", "top")              # XM12
    n_mirror.tie("mir", 1)
    n_mirror.tie("mir", 3)
    n_diode.tie("vcs2", 0)
    below = {"vss": Y_VSSN, "ctr": Y_CTRN, "ct": Y_CTN, "enb": Y_ENBN}
    mirror_nets = ["vss", None, "vss", None, "vss", "ct", "vss", "ct", "vss"]
    for row, nets in ((n_mirror, mirror_nets), (n_diode, [None, "vss"]),
                      (n_hold, ["ct", "vss", "ctr"]), (n_inv, ["enb", "vss"])):
        bottom, _ = row.column_span()
        for index, net in enumerate(nets):
            if net:
                stub(c, row.column(index), bottom + 0.15, below[net])
    for row, net, y in ((n_mirror, "mir", Y_MIRG), (n_diode, "vcs2", Y_VCS2G),
                        (n_hold, "enb", Y_ENBG), (n_inv, "en", Y_ENG)):
        x, y_strap = row.strap_center(net)[0]
        stub(c, x, y_strap, y)

    tap(c, 1.5, -17.6, 18.5, -17.1, "p")
    stub(c, n_mirror.column(0), -17.35, Y_VSSN)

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
    # Centre tap: XRCT, XCCT, XCCR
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
    hwire(c, "met2", n_mirror.column(5), 52.0, Y_CTN)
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
              ("met2", loop_in[0][0], Y_LOOPIN, "loop_in"), ("met2", n_inv.strap_center("en")[0][0], Y_ENG, "en")]
    for layer, x, y, name in ports:
        c.label(layer, x, y, name)
    return c


if __name__ == "__main__":
    draw().write(OUT)
    print(f"wrote {OUT.relative_to(ROOT)}")
