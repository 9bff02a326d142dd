"""tr_colslice: the drawn even column of one bit (klayout.db, layers only).

Run with $PYTHON_EXE layout/tr_colslice.py; writes build/gds/tr_colslice.gds and
build/gds/tr_colarray.gds (two bits abutted, for DRC and LVS).
Conventions (layers, metal directions, line positions) in layout/CONVENTIONS.txt.
"""
import os
import sys

import klayout.db as db

# ---- device sizes (um), as in the cells' SPICE files ----
PD_W, PD_L = 1.30, 0.20      # tr_cell pull-down
AX_W, AX_L = 0.42, 0.30      # tr_cell access
PU_W, PU_L = 0.42, 0.40      # tr_cell pull-up
PC_W, PC_L = 0.42, 0.15      # tr_precharge BL/BLB
EQ_W, EQ_L = 0.42, 0.15      # tr_precharge equalizer
MN_W, MN_L = 0.60, 0.15      # tr_muxleg NMOS
MP_W, MP_L = 0.60, 0.15      # tr_muxleg PMOS

# ---- pitch ----
CW = 5.84                    # cell width = column pitch
CH = 1.40                    # cell height
XBL = CW / 2 - 2.685 + PD_W - AX_W / 2   # BL met1 centre, over the access device (BLB at CW - XBL)
NROW = 16
GAP = 1.3                    # between the periphery blocks (no abutment rule)
PX = 0.12                    # x of the periphery blocks' frame (5.6 wide)
X_VSS, X_VDD = 0.40, 5.20  # met3 straps, in that frame (DL, DLB: X_DL, X_DLB)
NBIT = 2                    # bits in the abutted array (an even slice and an odd column each)

L = {}


def layers(layout):
    spec = {
        "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
        "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
        "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
        "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
        "li_lbl": (67, 5), "m1_lbl": (68, 5), "m2_lbl": (69, 5), "m3_lbl": (70, 5),
        "m1_pin": (68, 16), "m2_pin": (69, 16), "m3_pin": (70, 16),
        "bound": (235, 4),
    }
    for k, (a, b) in spec.items():
        L[k] = layout.layer(a, b)
    return L


def _g(v):
    return round(v / 0.005) * 0.005


def box(cell, lay, x0, y0, x1, y1):
    x0, x1 = sorted((_g(x0), _g(x1)))
    y0, y1 = sorted((_g(y0), _g(y1)))
    cell.shapes(L[lay]).insert(db.DBox(x0, y0, x1, y1))


def sq(cell, lay, xc, yc, a):
    box(cell, lay, xc - a / 2, yc - a / 2, xc + a / 2, yc + a / 2)


def label(cell, metal, name, x, y):
    cell.shapes(L[metal + "_lbl"]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


# ---- contacts and via stacks (centre xc, yc) ----
def mcon(c, xc, yc, m1=True):
    sq(c, "mcon", xc, yc, 0.17)
    box(c, "li", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    if m1:
        box(c, "m1", xc - 0.145, yc - 0.115, xc + 0.145, yc + 0.115)


def via1(c, xc, yc):
    sq(c, "via", xc, yc, 0.15)
    box(c, "m1", xc - 0.16, yc - 0.13, xc + 0.16, yc + 0.13)
    box(c, "m2", xc - 0.16, yc - 0.13, xc + 0.16, yc + 0.13)


def via2(c, xc, yc):
    sq(c, "via2", xc, yc, 0.20)
    box(c, "m2", xc - 0.185, yc - 0.14, xc + 0.185, yc + 0.14)
    box(c, "m3", xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)


def polycon(c, xc, yc):
    """poly contact: pad 0.33 x 0.27, npc, li pad."""
    sq(c, "licon", xc, yc, 0.17)
    box(c, "poly", xc - 0.165, yc - 0.135, xc + 0.165, yc + 0.135)
    box(c, "npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    box(c, "li", xc - 0.165, yc - 0.085, xc + 0.165, yc + 0.085)


# ---- the bit cell ----
def draw_cell(layout):
    c = layout.create_cell("tr_cell")
    xm = CW / 2
    nl0 = xm - 2.685                 # n strip: pull-down part
    nl1 = nl0 + PD_W
    ax0 = nl1 - AX_W                 # access part, on the inner side
    pl1 = xm - 0.445                 # p strip (licon-on-poly to diff 0.19 from the centre contacts)
    pl0 = pl1 - PU_W
    ya = 0.40                        # inverter gate
    yq = 0.74                        # storage node contacts
    ywt = 0.885                      # top of the pull-down part
    yb = 1.11                        # access gate: poly.4 to the pull-down part, licon to gate at BL
    xc2 = xm + 0.17                  # gate contact of this inverter (right of centre)
    xwl = ax0 - 0.19 - 0.085         # wordline poly contact
    xbl = (ax0 + nl1) / 2
    xvss = 0.0                       # VSS contact on the column edge: a mirrored neighbour's coincides
    ywl = 1.16
    yc = 0.30                        # inverter gate contact
    xvdda = xm - 0.205               # VDDA met1 contact, clear of the gate contact's li
    sh = []                          # left-half shapes, rotated 180 deg for the right half

    def b(lay, x0, y0, x1, y1):
        sh.append((lay, x0, y0, x1, y1))

    # diffusion
    b("diff", nl0, -0.145, nl1, ywt)
    b("diff", ax0, ywt, nl1, CH + 0.145)
    b("diff", pl0, -0.145, pl1, yq + 0.125)
    # inverter gate (pull-down L, pull-up L), runs to its contact right of centre
    b("poly", nl0 - 0.13, ya - PD_L / 2, xc2, ya + PD_L / 2)
    b("poly", pl0 - 0.13, ya - PU_L / 2, pl1 + 0.13, ya + PU_L / 2)
    # access gate and its wordline contact
    b("poly", xwl - 0.165, yb - AX_L / 2, nl1 + 0.13, yb + AX_L / 2)
    b("poly", xwl - 0.165, ywl - 0.135, xwl + 0.165, ywl + 0.135)
    b("licon", xwl - 0.085, ywl - 0.085, xwl + 0.085, ywl + 0.085)
    b("npc", xwl - 0.185, ywl - 0.185, xwl + 0.185, CH)
    b("li", xwl - 0.165, ywl - 0.085, xwl + 0.165, ywl + 0.085)
    b("mcon", xwl - 0.085, ywl - 0.085, xwl + 0.085, ywl + 0.085)
    b("m1", xwl - 0.145, ywl - 0.16, xwl + 0.145, ywl + 0.16)
    b("via", xwl - 0.075, ywl - 0.075, xwl + 0.075, ywl + 0.075)
    b("m2", xwl - 0.16, ywl - 0.13, xm + 0.13, ywl + 0.13)
    b("m2", xm - 0.13, CH - ywl - 0.13, xm + 0.13, ywl + 0.13)
    # gate contact of the inverter (centre, below its gate line: 0.235 from the p strips),
    # li down from the opposite storage node
    b("poly", xc2 - 0.165, yc - 0.135, xc2 + 0.165, yc + 0.135)
    b("licon", xc2 - 0.085, yc - 0.085, xc2 + 0.085, yc + 0.085)
    b("li", xc2 - 0.165, yc - 0.085, xc2 + 0.165, yc + 0.085)
    b("li", xc2 - 0.085, yc - 0.085, xc2 + 0.085, CH - yq + 0.085)
    b("npc", xm - 0.355, 0.0, xm + 0.355, CH)
    # contacts: VSS, VDDA, storage node (n and p), BL
    for (x, y) in ((nl0 + 0.145, 0.0), (pl0 + 0.21, 0.0), (xbl, yq), (pl0 + 0.21, yq), (xbl, CH)):
        b("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    b("li", xvss - 0.085, -0.085, nl0 + 0.145 + 0.165, 0.085)
    b("mcon", xvss - 0.085, -0.085, xvss + 0.085, 0.085)
    b("m1", xvss - 0.115, -0.145, 0.23, 0.145)
    b("li", pl0 + 0.21 - 0.165, -0.085, xvdda + 0.085, 0.085)
    b("mcon", xvdda - 0.085, -0.085, xvdda + 0.085, 0.085)
    b("li", xbl - 0.165, yq - 0.085, xm - 0.085, yq + 0.085)          # storage node Q
    b("li", xbl - 0.165, CH - 0.085, xbl + 0.165, CH + 0.085)
    b("mcon", xbl - 0.085, CH - 0.085, xbl + 0.085, CH + 0.085)
    # vertical met1: VSS at the edge, BL, VDDA in the centre
    b("m1", 0.0, 0.0, 0.23, CH)
    b("m1", xbl - 0.115, 0.0, xbl + 0.115, CH)
    b("m1", xvdda - 0.115, 0.0, CW - xvdda + 0.115, CH)
    # well and implants
    b("nwell", pl0 - 0.18, 0.0, xm, CH)
    b("psdm", pl0 - 0.18, 0.0, xm, CH)
    b("nsdm", 0.0, 0.0, pl0 - 0.18, CH)

    for (lay, x0, y0, x1, y1) in sh:
        box(c, lay, x0, y0, x1, y1)
        box(c, lay, CW - x1, CH - y1, CW - x0, CH - y0)
    return c


def draw_tap(layout):
    """substrate and VDDA-well taps under the array's end (the array's edge is at y = 0)."""
    c = layout.create_cell("tr_celltap")
    xm = CW / 2
    nl0, nl1 = xm - 2.685, xm - 2.685 + PD_W
    wl0, wl1 = xm - 1.045, xm + 1.045            # the array's n-well
    yt0, yt1 = -1.225, -0.885
    yi, yb = -0.76, -1.45
    # implant continued over the half contacts at the array's edge; a bare band below it
    # keeps the taps' opposite implants 0.38 away
    box(c, "nsdm", 0.0, -0.38, wl0, 0.0)
    box(c, "nsdm", wl1, -0.38, CW, 0.0)
    box(c, "psdm", wl0, -0.38, wl1, 0.0)
    box(c, "nwell", wl0, yb, wl1, 0.0)
    # p taps, n tap
    for (x0, x1) in ((nl0, nl1), (CW - nl1, CW - nl0)):
        box(c, "tap", x0, yt0, x1, yt1)
    box(c, "psdm", 0.0, yb + 0.1, wl0, yi)
    box(c, "psdm", wl1, yb + 0.1, CW, yi)
    box(c, "tap", wl0 + 0.2, yt0, wl1 - 0.2, yt1)
    box(c, "nsdm", wl0, yb + 0.1, wl1, yi)
    yc = (yt0 + yt1) / 2
    for x in (nl0 + 0.3, nl1 - 0.3, CW - nl1 + 0.3, CW - nl0 - 0.3, xm - 0.4, xm + 0.4):
        sq(c, "licon", x, yc, 0.17)
    # edge contacts centred on the column boundary: the next column's coincide (R9)
    box(c, "li", -0.085, yc - 0.085, nl1 - 0.3 + 0.165, yc + 0.085)
    box(c, "li", CW - nl1 + 0.3 - 0.165, yc - 0.085, CW + 0.085, yc + 0.085)
    box(c, "li", xm - 0.565, yc - 0.085, xm + 0.565, yc + 0.085)
    for x in (0.0, CW, xm):
        sq(c, "mcon", x, yc, 0.17)
    # met1 lines through, VSS joined on met2 across the column
    box(c, "m1", 0.0, yb, 0.23, 0.0)
    box(c, "m1", CW - 0.23, yb, CW, 0.0)
    box(c, "m1", xm - 0.32, yb, xm + 0.32, 0.0)
    for x in (XBL, CW - XBL):
        box(c, "m1", x - 0.115, yb, x + 0.115, 0.0)
    # VSS across on met2 (both edge lines and the VSS strap)
    for x in (0.0, CW):
        sq(c, "via", x, yc, 0.15)
    box(c, "m1", -0.13, yc - 0.16, 0.3, yc + 0.16)
    box(c, "m1", CW - 0.3, yc - 0.16, CW + 0.13, yc + 0.16)
    box(c, "m2", -0.13, yc - 0.16, CW + 0.13, yc + 0.16)
    return c


def mos(c, x0, yg, w, l, kind, top=True, bot=True):
    """a transistor with its gate along x at yg, diffusion x0 .. x0 + w; contacts in one row
    above and below the gate (as many as fit); returns y of the bottom and top contact rows."""
    ext = 0.055 + 0.17 + 0.06
    y0, y1 = yg - l / 2 - ext, yg + l / 2 + ext
    box(c, "diff", x0, y0, x0 + w, y1)
    box(c, "poly", x0 - 0.13, yg - l / 2, x0 + w + 0.13, yg + l / 2)
    imp = "nsdm" if kind == "n" else "psdm"
    box(c, imp, x0 - 0.125, y0 - 0.125, x0 + w + 0.125, y1 + 0.125)
    n = max(1, int((w - 0.08 + 0.17) // 0.34))
    xs = [x0 + w / 2 + (i - (n - 1) / 2) * 0.34 for i in range(n)]
    yb, yt = yg - l / 2 - 0.055 - 0.085, yg + l / 2 + 0.055 + 0.085
    for yy, want in ((yb, bot), (yt, top)):
        if not want:
            continue
        for x in xs:
            sq(c, "licon", x, yy, 0.17)
        box(c, "li", xs[0] - 0.165, yy - 0.085, xs[-1] + 0.165, yy + 0.085)
    return yb, yt


def draw_precharge(layout):
    """tr_precharge: three PMOS under one PRE_B line; the array's BL/BLB arrive at y = 0."""
    c = layout.create_cell("tr_precharge")
    xm = CW / 2
    xbl, xblb = XBL, CW - XBL
    yg = 0.75
    yb, yt = mos(c, xbl - PC_W / 2, yg, PC_W, PC_L, "p")
    mos(c, xblb - PC_W / 2, yg, PC_W, PC_L, "p")
    mos(c, xm - EQ_W / 2, yg, EQ_W, EQ_L, "p")
    box(c, "poly", xbl - PC_W / 2 - 0.13, yg - PC_L / 2, xblb + PC_W / 2 + 0.13, yg + PC_L / 2)
    # BL: below, XPL and XEQ joined on li; BLB: XPR below to XEQ above
    box(c, "li", xbl - 0.3, yb - 0.085, xm + 0.085, yb + 0.085)
    box(c, "li", xm + 0.42, yb - 0.085, xblb + 0.3, yb + 0.085)
    box(c, "li", xm + 0.42, yb - 0.085, xm + 0.59, yt + 0.085)
    box(c, "li", xm - 0.085, yt - 0.085, xm + 0.59, yt + 0.085)
    for x in (xbl, xblb):
        sq(c, "mcon", x, yb, 0.17)
        box(c, "m1", x - 0.115, -0.2, x + 0.115, yb + 0.145)
    # VDD: top contacts to met2 rail
    yv = yt + 0.5
    for x in (xbl, xblb):
        box(c, "li", x - 0.085, yt, x + 0.085, yv + 0.085)
        mcon(c, x, yv)
        via1(c, x, yv)
    # PRE_B poly contact at the left end, up to a met2 line across the column
    xp = 0.3
    box(c, "poly", xp, yg - PC_L / 2, xbl - PC_W / 2, yg + PC_L / 2)
    polycon(c, xp, yg)
    box(c, "npc", 0.0, yg - 0.185, xp, yg + 0.185)   # to the edge: merges with a mirrored neighbour's
    mcon(c, xp, yg)
    via1(c, xp, yg)
    box(c, "m2", 0.0, yg - 0.13, CW, yg + 0.13)
    box(c, "m2", 0.0, yv - 0.16, CW, yv + 0.16)
    # n-tap to VDD above
    ytap = yv + 0.6
    box(c, "tap", 0.5, ytap - 0.17, CW - 0.5, ytap + 0.17)
    box(c, "nsdm", 0.375, ytap - 0.295, CW - 0.375, ytap + 0.295)
    for x in (xbl, xm, xblb):
        sq(c, "licon", x, ytap, 0.17)
        mcon(c, x, ytap)
    box(c, "li", xbl - 0.165, ytap - 0.085, xblb + 0.165, ytap + 0.085)
    box(c, "m1", xbl - 0.145, ytap - 0.115, xblb + 0.145, ytap + 0.115)
    box(c, "m1", xbl - 0.145, yv, xbl + 0.145, ytap)
    box(c, "nwell", 0.0, 0.0, CW, ytap + 0.5)
    return c, {"vdd": yv, "pre_b": yg, "top": ytap + 0.5}


def draw_muxleg(layout):
    """tr_muxleg: NMOS (SEL) under the bitlines' ends, PMOS (SELB) below them in a VDD well;
    BL/BLB arrive at the top on met1, DL/DLB leave on met3 at the periphery's x."""
    c = layout.create_cell("tr_muxleg")
    xm = CW / 2
    yn, yp = 2.45, 1.21
    ydl = (yn + yp) / 2
    ytap = 0.35
    for x in (XBL, CW - XBL):
        s = 1 if x < xm else -1
        nb, nt = mos(c, x - MN_W / 2, yn, MN_W, MN_L, "n")
        pb, pt = mos(c, x - MP_W / 2, yp, MP_W, MP_L, "p")
        # BL: NMOS top, PMOS bottom, on met1
        sq(c, "mcon", x, nt, 0.17)
        sq(c, "mcon", x, pb, 0.17)
        box(c, "m1", x - 0.115, pb - 0.145, x + 0.115, yn + 1.0)
        # DL: NMOS bottom to PMOS top on li, then up to met2 and the DL met3 line
        xi = x + s * 0.42                   # inner end of the li rows
        xs = x + s * 0.84                   # via stack
        xd = PX + (X_DL if x < xm else X_DLB)
        box(c, "li", xi - 0.085, pt - 0.085, xi + 0.085, nb + 0.085)
        for yy in (pt, nb):
            box(c, "li", x, yy - 0.085, xi, yy + 0.085)
        box(c, "li", min(xi, xs) - 0.085, ydl - 0.085, max(xi, xs) + 0.085, ydl + 0.085)
        mcon(c, xs, ydl)
        via1(c, xs, ydl)
        box(c, "m2", min(xs, xd) - 0.16, ydl - 0.14, max(xs, xd) + 0.16, ydl + 0.14)
        via2(c, xd, ydl)
        box(c, "m3", xd - 0.15, 0.0, xd + 0.15, ydl)
    # SEL and SELB gates across both legs, contacted at the left end onto their met2 lines
    xp = 0.3
    for yg, w in ((yn, MN_L), (yp, MP_L)):
        box(c, "poly", xp, yg - w / 2, CW - XBL + 0.63, yg + w / 2)
        polycon(c, xp, yg)
        box(c, "npc", 0.0, yg - 0.185, xp, yg + 0.185)
        mcon(c, xp, yg)
        via1(c, xp, yg)
        box(c, "m2", 0.0, yg - 0.13, CW, yg + 0.13)
    # VDD well tap along the bottom
    box(c, "tap", 0.5, ytap - 0.17, CW - 0.5, ytap + 0.17)
    box(c, "nsdm", 0.375, ytap - 0.295, CW - 0.375, ytap + 0.295)
    for x in (1.0, xm, CW - 1.0):
        sq(c, "licon", x, ytap, 0.17)
        mcon(c, x, ytap)
        via1(c, x, ytap)
    box(c, "li", 1.0 - 0.165, ytap - 0.085, CW - 1.0 + 0.165, ytap + 0.085)
    box(c, "m1", 1.0 - 0.16, ytap - 0.13, CW - 1.0 + 0.16, ytap + 0.13)
    box(c, "m2", 0.0, ytap - 0.16, CW, ytap + 0.16)
    box(c, "nwell", 0.0, 0.0, CW, yp + 0.36 + 0.18)
    return c, {"sel": yn, "selb": yp, "vdd": ytap, "top": yn + 1.0}


def strip_labels(cell):
    """the blocks' own labels, dropped in the slice so that no net joins by name:
    returns (net, metal, x, y) of each"""
    found = []
    for m in ("li", "m1", "m2", "m3"):
        for sh in cell.shapes(L[m + "_lbl"]).each():
            if sh.is_text():
                t = sh.dtext
                found.append((t.string, m, t.x, t.y))
        cell.shapes(L[m + "_lbl"]).clear()
    return found


def draw_column(layout):
    """tr_colcore: tr_muxleg, tap row, 16 cells, tap row, tr_precharge, from y = 0"""
    c = layout.create_cell("tr_colcore")
    cell = draw_cell(layout)
    tap = draw_tap(layout)
    pre, pre_y = draw_precharge(layout)
    mux, mux_y = draw_muxleg(layout)
    c.insert(db.DCellInstArray(mux.cell_index(), db.DTrans()))
    y0 = mux_y["top"] + 1.45 + 0.3
    for i in range(NROW):
        if i % 2 == 0:
            t = db.DTrans(db.DVector(0, y0 + i * CH))
        else:
            t = db.DTrans(db.DTrans.M0, db.DVector(0, y0 + (i + 1) * CH))
        c.insert(db.DCellInstArray(cell.cell_index(), t))
    c.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(0, y0))))
    ytop = y0 + NROW * CH
    c.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, ytop))))
    ypre = ytop + 2.75
    c.insert(db.DCellInstArray(pre.cell_index(), db.DTrans(db.DVector(0, ypre))))
    # bitlines: array to precharge, mux leg to array
    for x in (XBL, CW - XBL):
        box(c, "m1", x - 0.115, ytop, x + 0.115, ypre)
        box(c, "m1", x - 0.115, mux_y["top"] - 0.2, x + 0.115, y0)
    ys = {"y0": y0, "ytop": ytop, "sel": mux_y["sel"], "selb": mux_y["selb"],
          "mux_vdd": mux_y["vdd"], "pre_b": ypre + pre_y["pre_b"], "pre_vdd": ypre + pre_y["vdd"]}
    return c, ys


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    layers(layout)
    top = layout.create_cell("tr_colslice")
    col, cy = draw_column(layout)
    ports_top = []

    def port(metal, name, x, y):
        label(top, metal, name, x, y)
        ports_top.append((name, metal, x, y))

    # from the bottom: tr_sa, tr_wdrv, then tr_colcore
    per = []
    y = 0.0
    for fn in PERIPHERY:
        pc = fn(layout, L)
        ports = strip_labels(pc)
        h = pc.dbbox().top
        assert abs(h - {"tr_sa": SA_H, "tr_wdrv": WD_H}[pc.name]) < 1e-6, (pc.name, h)
        top.insert(db.DCellInstArray(pc.cell_index(), db.DTrans(db.DVector(PX, y))))
        per.append((pc.name, y, h, ports))
        y += h + GAP
    ymux = y
    top.insert(db.DCellInstArray(col.cell_index(), db.DTrans(db.DVector(0, ymux))))
    y0, ytop = ymux + cy["y0"], ymux + cy["ytop"]
    ybot = 0.0
    # the blocks' met3 lines joined across the gaps, their strips onto the slice's straps
    strap = {"VSS": X_VSS, "VDD": X_VDD}
    for (name, yb, h, ports) in per:
        for x in (X_DL, X_DLB):
            box(top, "m3", PX + x - 0.15, yb, PX + x + 0.15, ymux + 0.1)
        for (net, m, x, y) in ports:
            if m == "m2" and net in strap:
                via2(top, PX + strap[net], yb + y)
            elif net in ("WEN", "DIN", "SAE", "DOUT", "DOUTB"):
                port(m, net, PX + x, yb + y)
    # met3 straps: VSS, VDD
    ysv = (y0 - 1.055, ytop + 1.055)               # the tap rows' met2 VSS bars
    box(top, "m3", PX + X_VSS - 0.25, ybot, PX + X_VSS + 0.25, ysv[1] + 0.3)
    for y in ysv:
        via2(top, PX + X_VSS, y)
    box(top, "m3", PX + X_VDD - 0.25, ybot, PX + X_VDD + 0.25, ymux + cy["pre_vdd"] + 0.3)
    via2(top, PX + X_VDD, ymux + cy["pre_vdd"])
    via2(top, PX + X_VDD, ymux + cy["mux_vdd"])
    # ports
    for i in range(NROW):
        yw = y0 + i * CH + (1.16 if i % 2 == 0 else CH - 1.16)
        port("m2", "WL%d" % i, 1.5, yw)
    port("m1", "BL", XBL, y0 + 0.7)
    port("m1", "BLB", CW - XBL, y0 + 0.7)
    port("m1", "VDDA", CW / 2, y0 + 0.7)
    port("m2", "SEL", 3.0, ymux + cy["sel"])
    port("m2", "SELB", 3.0, ymux + cy["selb"])
    port("m3", "VSS", PX + X_VSS, y0)
    port("m3", "VDD", PX + X_VDD, y0)
    port("m2", "PRE_B", 3.0, ymux + cy["pre_b"])
    port("m3", "DL", PX + X_DL, ymux + 0.5)
    port("m3", "DLB", PX + X_DLB, ymux + 0.5)
    # footprint at the column pitch: the tap rows' edge contacts are half the next column's
    box(top, "bound", 0.0, 0.0, CW, top.dbbox().top)
    return layout, top, col, (ymux, cy, ports_top)


SHARED = ("SEL", "SELB", "PRE_B", "VDD", "VSS")   # lines that abutment joins across columns


def build_array(layout, top, col, at):
    """tr_colarray: NBIT bits side by side at the column pitch, each an even slice and an odd
    plain column (cells/levels/tr_colarray.spice), the last plain column mirrored so that both
    kinds of junction are drawn; column k's own nets end in _k"""
    ymux, cy, ports_top = at
    arr = layout.create_cell("tr_colarray")
    # the slice again without its labels: its port names would join the columns' nets
    bare = layout.create_cell("tr_colslice_bare")
    bare.copy_shapes(top)
    for inst in top.each_inst():
        bare.insert(inst.cell_inst)
    for m in ("li", "m1", "m2", "m3"):
        bare.shapes(L[m + "_lbl"]).clear()
    for k in range(2 * NBIT):
        xo = k * CW
        flip = k == 2 * NBIT - 1
        if k % 2 == 0:
            arr.insert(db.DCellInstArray(bare.cell_index(), db.DTrans(db.DVector(xo, 0))))
            plist = ports_top
        else:
            t = db.DTrans(db.DTrans.M90, db.DVector(xo + CW, ymux)) if flip else \
                db.DTrans(db.DVector(xo, ymux))
            arr.insert(db.DCellInstArray(col.cell_index(), t))
            y0 = ymux + cy["y0"]
            plist = [("WL%d" % i, "m2", 1.5, y0 + i * CH + (1.16 if i % 2 == 0 else CH - 1.16))
                     for i in range(NROW)]
            plist += [("BL", "m1", XBL, y0 + 0.7), ("BLB", "m1", CW - XBL, y0 + 0.7),
                      ("VDDA", "m1", CW / 2, y0 + 0.7),
                      ("DL", "m3", PX + X_DL, ymux + 0.1), ("DLB", "m3", PX + X_DLB, ymux + 0.1)]
        for (name, m, x, y) in plist:
            label(arr, m, name if name in SHARED else "%s_%d" % (name, k),
                  xo + (CW - x if flip else x), y)
    return arr


# ---- the periphery blocks: write driver and sense amplifier (5.6 um wide, own frame) ----
# Drawn with their own pen (mirror about the block's axis, contacted strips); placed at x = PX.

SA_H, WD_H = 12.165, 7.39
PW = 5.6                # block width
XA = PW / 2             # axis of both blocks
X_DL, X_DLB = 1.25, 4.35
X_DOUT, X_DOUTB = 2.05, 3.55
M3_W = 0.3

# tr_wdrv devices (W, L) as in cells/tr_wdrv.spice
WD_INV_P = (0.42, 0.35)
WD_INV_N = (0.42, 0.15)
WD_STACK = (2.0, 0.15)  # XNLE XNLD XNRE XNRD

# tr_sa devices (W, L) as in cells/tr_sa.spice
SA_TAIL = (1.0, 0.15)   # two fingers of W/2
SA_IN = (2.0, 0.4)      # XIN1 XIN2
SA_LN = (2.0, 0.3)      # XLN1 XLN2
SA_LP = (1.3, 0.15)     # XLP1 XLP2
SA_RST = (0.42, 0.15)   # XRS1 XRS2 XRX1 XRX2
SA_SRP_IN = (1.0, 0.2)  # XSP1 XRP1
SA_SRP_FB = (0.42, 0.2) # XSP2 XRP2: a strip of its own
SA_SRN = (0.7, 0.15)    # XSN1 XSN2 XRN1 XRN2

# rules (um)
LIC = 0.17              # licon, mcon
GC = 0.055              # diffusion contact to gate
SEC = 0.28              # contacted section between gates
END = 0.27              # contacted section at a diffusion end
IMP = 0.125             # implant over diffusion
NW = 0.18               # n-well over p-diffusion and n-tap
TAP_H = 0.41
DD = 0.27                # diffusion spacing


class Pen:
    """Boxes in one cell; m=True also draws the mirror image about the axis."""

    def __init__(self, cell, L):
        self.c, self.L = cell, L

    def box(self, lay, x1, y1, x2, y2, m=False):
        box(self.c, lay, x1, y1, x2, y2)
        if m:
            box(self.c, lay, 2 * XA - x1, y1, 2 * XA - x2, y2)

    def sq(self, lay, x, y, w, h=None, m=False):
        h = w if h is None else h
        self.box(lay, x - w / 2, y - h / 2, x + w / 2, y + h / 2, m)

    # contacts and vias, centred on (x, y)
    def pc(self, x, y, m=False, horiz=False, li_v=False, pad=True):
        """poly contact: licon, poly pad, npc, li pad"""
        self.sq("licon", x, y, LIC, m=m)
        if not pad:
            pass
        elif horiz:
            self.sq("poly", x, y, LIC + 0.16, LIC + 0.1, m=m)
        else:
            self.sq("poly", x, y, LIC + 0.1, LIC + 0.16, m=m)
        self.sq("npc", x, y, LIC + 0.2, m=m)
        if li_v:
            self.sq("li", x, y, LIC, LIC + 0.17, m=m)
        else:
            self.sq("li", x, y, LIC + 0.17, LIC, m=m)

    def mcon(self, x, y, m=False, horiz=False):
        self.sq("mcon", x, y, LIC, m=m)
        self.sq("li", x, y, LIC, m=m)
        if horiz:
            self.sq("m1", x, y, LIC + 0.12, LIC + 0.06, m=m)
        else:
            self.sq("m1", x, y, LIC + 0.06, LIC + 0.12, m=m)

    def via(self, x, y, m=False):
        self.sq("via", x, y, 0.15, m=m)
        self.sq("m1", x, y, 0.26, 0.32, m=m)
        self.sq("m2", x, y, 0.32, 0.26, m=m)

    def via2(self, x, y, m=False):
        self.sq("via2", x, y, 0.2, m=m)
        self.sq("m2", x, y, 0.37, 0.28, m=m)
        self.sq("m3", x, y, 0.33, m=m)

    def m1_m3(self, x, y, m=False):
        """via and via2 stacked: met1 to met3"""
        self.via(x, y, m)
        self.via2(x, y, m)

    def strip(self, x0, y0, w, items, m=False, ext=(0.13, 0.13), skip=()):
        """One diffusion strip from x0: items = [sec, l, sec, l, ..., sec] (section widths and
        gate lengths). Contacts a column in every section, with li over them. Returns the
        sections and gates as (x1, x2) pairs and the contact column of each section."""
        x, secs, gates, cx = x0, [], [], []
        for i, v in enumerate(items):
            (secs if i % 2 == 0 else gates).append((x, x + v))
            x += v
        self.box("diff", x0, y0, x, y0 + w, m)
        n = int((w - 0.12 + LIC) / (2 * LIC) + 1e-6)
        span = n * LIC + (n - 1) * LIC
        yb = y0 + (w - span) / 2
        for i, (a, b) in enumerate(secs):
            if i == 0:
                xc = b - GC - LIC / 2
            elif i == len(secs) - 1:
                xc = a + GC + LIC / 2
            else:
                xc = (a + b) / 2
            cx.append(xc)
            if i in skip:
                continue
            for k in range(n):
                self.sq("licon", xc, yb + LIC / 2 + k * 2 * LIC, LIC, m=m)
            self.box("li", xc - LIC / 2, yb - 0.08, xc + LIC / 2, yb + span + 0.08, m)
        for (a, b) in gates:
            self.box("poly", a, y0 - ext[0], b, y0 + w + ext[1], m)
        return secs, gates, cx

    def mcons(self, x, y1, y2, m=False):
        """mcons up a contact column's li, met1 over them"""
        k = int((y2 - y1 - LIC) / 0.36 + 1e-6) + 1
        yb = (y1 + y2) / 2 - (k - 1) * 0.18
        for i in range(k):
            self.sq("mcon", x, yb + 0.36 * i, LIC, m=m)
        self.box("m1", x - 0.115, yb - 0.145, x + 0.115, yb + 0.36 * (k - 1) + 0.145, m)

    def tap_row(self, x1, x2, y, n_type, m1=True):
        """contacted tap row (n-tap in n-well, p-tap), li over it, met1 over the li"""
        self.box("tap", x1, y, x2, y + TAP_H)
        self.box("nsdm" if n_type else "psdm", x1 - IMP, y - IMP, x2 + IMP, y + TAP_H + IMP)
        yc = y + TAP_H / 2
        k = int((x2 - x1 - 0.24 + LIC) / (2 * LIC) + 1e-6)
        xs = x1 + (x2 - x1 - (2 * k - 1) * LIC) / 2
        for i in range(k):
            self.sq("licon", xs + LIC / 2 + 2 * LIC * i, yc, LIC)
        self.box("li", x1 + 0.04, yc - LIC / 2, x2 - 0.04, yc + LIC / 2)
        if m1:
            k = int((x2 - x1 - 0.2 + 0.19) / 0.36 + 1e-6)
            xs = x1 + (x2 - x1 - (0.36 * k - 0.19)) / 2
            for i in range(k):
                self.sq("mcon", xs + LIC / 2 + 0.36 * i, yc, LIC)
            self.box("m1", x1 + 0.05, yc - 0.145, x2 - 0.05, yc + 0.145)
        return yc

    def rail_vias(self, xs, y):
        """met1 to a met2 strip at y, at each x"""
        for x in xs:
            self.sq("via", x, y, 0.15)
            self.sq("m1", x, y, 0.32, 0.29)

    def label(self, name, lay, x, y, pin_box=None):
        self.c.shapes(self.L[lay + "_lbl"]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
        if pin_box is not None and lay + "_pin" in self.L:
            box(self.c, lay + "_pin", *pin_box)

    def strip_m2(self, name, y1, y2, label=True):
        self.box("m2", 0, y1, PW, y2)
        if label:
            self.label(name, "m2", 1.8, (y1 + y2) / 2, (0, y1, PW, y2))

    def line_m3(self, name, x, y1, y2):
        self.box("m3", x - M3_W / 2, y1, x + M3_W / 2, y2)
        self.label(name, "m3", x, y2 - 0.3, (x - M3_W / 2, y1, x + M3_W / 2, y2))


def draw_wdrv(layout, L):
    cell = layout.create_cell("tr_wdrv")
    p = Pen(cell, L)
    w, l = WD_STACK
    wn, ln = WD_INV_N
    wp, lp = WD_INV_P

    # n-tap, VDD
    yv = p.tap_row(0.3, PW - 0.3, 0.2, True)
    p.strip_m2("VDD", yv - 0.24, yv + 0.24)
    p.rail_vias([0.8, 1.6, 3.2, 4.0, 4.8], yv)

    # data inverter: PMOS at the bottom, NMOS above, one gate (DIN)
    xi = 2.35
    yp = 0.9
    sp, gp, cp = p.strip(xi - END - lp / 2, yp, wp, [END, lp, END])
    p.box("psdm", sp[0][0] - IMP, yp - IMP, sp[1][1] + IMP, yp + wp + IMP)
    p.box("nwell", 0, 0, PW, yp + wp + NW)
    ypc = yp + wp + 0.235 + LIC / 2
    yn = ypc + LIC / 2 + 0.195
    sn, gn, cn = p.strip(xi - END - ln / 2, yn, wn, [END, ln, END])
    p.box("nsdm", sn[0][0] - IMP, yn - IMP, sn[1][1] + IMP, yn + wn + IMP)
    p.box("poly", gp[0][0], yp + wp, gp[0][1], yn - 0.13)
    p.pc(xi, ypc, horiz=True)
    x_din = 3.55
    p.box("li", xi, ypc - LIC / 2, x_din + LIC / 2, ypc + LIC / 2)
    p.mcon(x_din, ypc)
    # VDD and VSS ends on li to their taps
    p.box("li", cp[1] - LIC / 2, yv, cp[1] + LIC / 2, yp + wp / 2)

    # p-tap, VSS
    yt = yn + wn + 0.28
    ys = p.tap_row(0.3, PW - 0.3, yt, False, m1=False)
    p.box("li", cn[1] - LIC / 2, yn + wn / 2, cn[1] + LIC / 2, ys)
    p.strip_m2("VSS", ys - 0.24, ys + 0.24)
    for x in (0.8, 1.5, XA, 4.1, 4.8):
        p.mcon(x, ys, horiz=True)
        p.rail_vias([x], ys)

    # DIN strip
    yd = ys + 0.24 + 0.14 + 0.16
    p.strip_m2("DIN", yd - 0.15, yd + 0.15)
    p.via(x_din, yd)

    # pull-down stacks: DL [WEN] NL [DINB] VSS [DIN] NR [WEN] DLB
    y0 = yd + 0.9
    items = [END, l, SEC, l, 0.5, l, SEC, l, END]
    x0 = XA - sum(items) / 2
    s, g, cs = p.strip(x0, y0, w, items)
    p.box("nsdm", x0 - IMP, y0 - IMP, 2 * XA - x0 + IMP, y0 + w + IMP)
    # DINB and DIN gates: contacts below, li out to the sides
    yg = y0 - 0.19 - LIC / 2
    x_dinb = (cp[0] + cn[0]) / 2
    for k, xo in ((1, x_dinb), (2, x_din)):
        xg = (g[k][0] + g[k][1]) / 2
        p.pc(xg, yg)
        p.box("li", min(xg, xo), yg - LIC / 2, max(xg, xo), yg + LIC / 2)
        p.mcon(xo, yg)
    p.box("m1", x_din - 0.115, ypc, x_din + 0.115, yg)
    # DINB: inverter output (both ends) up to its gate
    p.mcon(cp[0], yp + wp / 2)
    p.mcon(cn[0], yn + wn / 2)
    p.box("m1", cp[0] - 0.115, yp + wp / 2 - 0.145, cn[0] + 0.115, yg)
    # VSS: middle section down to the VSS strip
    p.mcon(XA, y0 + 0.3)
    p.box("m1", XA - 0.115, ys, XA + 0.115, y0 + 0.3)
    # WEN: both outer gates joined above the stack, one contact
    yb = y0 + w + 0.13 + 0.21
    p.box("poly", g[0][0], yb, g[3][1], yb + 0.27)
    for k in (0, 3):
        p.box("poly", g[k][0], y0 + w, g[k][1], yb)
    p.pc(XA, yb + 0.135, horiz=True)
    yw = yb + 0.135 + 0.5
    p.mcon(XA, yb + 0.135)
    p.box("m1", XA - 0.115, yb + 0.135, XA + 0.115, yw)
    p.rail_vias([XA], yw)
    p.strip_m2("WEN", yw - 0.15, yw + 0.15)
    # DL, DLB: end sections over met1 to the met3 lines
    ym = y0 + w / 2
    for xc, xm in ((cs[0], X_DL), (cs[4], X_DLB)):
        p.mcon(xc, ym)
        p.box("m1", min(xc, xm) - 0.16, ym - 0.16, max(xc, xm) + 0.16, ym + 0.16)
        p.m1_m3(xm, ym)
    top = yw + 0.15
    p.line_m3("DL", X_DL, 0, top)
    p.line_m3("DLB", X_DLB, 0, top)
    return cell


def draw_sa(layout, L):
    cell = layout.create_cell("tr_sa")
    p = Pen(cell, L)
    X_EDGE = 0.215          # VDD, met1 up both edges: joins the two VDD strips

    # --- bottom: n-tap and VDD ---
    yvb = p.tap_row(0.45, PW - 0.45, 0.2, True)
    p.strip_m2("VDD", yvb - 0.24, yvb + 0.24)
    p.rail_vias([0.8, 1.6, 4.0, 4.8], yvb)

    # --- SR latch PMOS, tops aligned: VDD [QB] Q | Q [S] VDD [S'] Q' | Q' [Q] VDD ---
    wi, li_ = SA_SRP_IN
    wf, lf = SA_SRP_FB
    ysp_t = 0.9 + wi
    items = [END, li_, SEC, li_, END]
    xi0 = XA - sum(items) / 2
    si, gi, ci = p.strip(xi0, ysp_t - wi, wi, items)
    xf0 = xi0 - DD - (2 * END + lf)
    sf, gf, cf = p.strip(xf0, ysp_t - wf, wf, [END, lf, END], m=True)
    p.box("psdm", xf0 - IMP, ysp_t - wi - IMP, 2 * XA - xf0 + IMP, ysp_t + IMP)
    p.box("nwell", 0, 0, PW, ysp_t + NW)
    for x, m in ((cf[0], True), (ci[1], False)):
        p.box("li", x - LIC / 2, yvb, x + LIC / 2, ysp_t - wf / 2, m=m)

    # --- SR latch NMOS: Q [QB] NS [S] VSS [S'] NR [Q] QB, gates under the PMOS columns ---
    w, l = SA_SRN
    ysg = ysp_t + 0.235 + LIC / 2         # gate contacts between the rows
    yn = ysg + LIC / 2 + 0.195
    xg_qb = (gf[0][0] + gf[0][1]) / 2
    xg_s = (gi[0][0] + gi[0][1]) / 2
    xn0 = xg_qb - l / 2 - END
    ns = (xg_s - l / 2) - (xg_qb + l / 2)
    items = [END, l, ns, l, 2 * (XA - xg_s - l / 2), l, ns, l, END]
    sn, gn, cn = p.strip(xn0, yn, w, items, skip=(1, 3))
    p.box("nsdm", xn0 - IMP, yn - IMP, 2 * XA - xn0 + IMP, yn + w + IMP)
    for (a, b), (c_, d) in ((gf[0], gn[0]), (gi[0], gn[1])):
        p.box("poly", min(a, c_), ysp_t, max(b, d), yn - 0.1, m=True)
    # QB (left fb column): to DOUTB on met2; Q (right): up to the NMOS middle, to DOUT on met2
    xqv = xg_qb + 0.19
    p.pc(xg_qb, ysg, m=True)
    p.box("li", xg_qb, ysg - LIC / 2, xqv + LIC / 2, ysg + LIC / 2, m=True)
    p.mcon(xqv, ysg, m=True)
    y_q = yn + w / 2
    p.via(xqv, ysg)
    p.box("m2", xqv - 0.16, ysg - 0.13, X_DOUTB, ysg + 0.13)
    p.via2(X_DOUTB, ysg)
    p.box("m1", 2 * XA - xqv - 0.115, ysg, 2 * XA - xqv + 0.115, y_q)
    p.via(2 * XA - xqv, y_q)
    p.box("m2", X_DOUT, y_q - 0.13, 2 * XA - xqv + 0.16, y_q + 0.13)
    p.via2(X_DOUT, y_q)
    # Q: both PMOS drains and the NMOS end on one met1 bar, down to DOUT
    ymp = ysp_t - wf / 2
    p.mcon(cf[1], ymp, m=True, horiz=True)
    p.mcon(ci[0], ymp, m=True, horiz=True)
    p.box("m1", cn[0] - 0.115, ymp - 0.16, ci[0] + 0.145, ymp + 0.16, m=True)
    p.mcons(cn[0], yn + 0.1, yn + w - 0.1, m=True)
    p.box("m1", cn[0] - 0.115, ymp, cn[0] + 0.115, yn + 0.3, m=True)
    p.m1_m3(X_DOUT, ymp, m=True)

    # --- p-tap, VSS; SAE strip ---
    yt = yn + w + 0.3
    yv = p.tap_row(0.45, PW - 0.45, yt, False, m1=False)
    p.box("li", XA - LIC / 2, yn + w / 2, XA + LIC / 2, yv)
    p.strip_m2("VSS", yv - 0.24, yv + 0.24)
    for x in (0.8, 1.5):
        p.mcon(x, yv, m=True, horiz=True)
        p.rail_vias([x, 2 * XA - x], yv)
    # VSS between the S columns down to the SR latch
    p.mcon(XA, yv)
    p.box("m1", XA - 0.07, ysg, XA + 0.07, yv)
    ysae = yv + 0.24 + 0.14 + 0.15
    p.strip_m2("SAE", ysae - 0.15, ysae + 0.15)

    # --- tail: one finger under each outer end of the core, TAIL [SAE] VSS ---
    wt, lt = SA_TAIL
    wt /= 2
    ytpc = ysae + 0.15 + 0.24
    ytl = ytpc + LIC / 2 + 0.19
    st, gt, ct = p.strip(0.55, ytl, wt, [END, lt, END], m=True)
    p.box("nsdm", 0.55 - IMP, ytl - IMP, st[1][1] + IMP, ytl + wt + IMP, m=True)
    xtp, xtv_ = 0.45, 0.62
    p.box("poly", xtp - 0.165, ytpc - 0.165, gt[0][1], ytl - 0.13, m=True)
    p.pc(xtp, ytpc, m=True, pad=False)
    p.box("li", xtp, ytpc - LIC / 2, xtv_, ytpc + LIC / 2, m=True)
    p.mcon(xtv_, ytpc, m=True)
    p.box("m1", xtv_ - 0.115, ysae, xtv_ + 0.115, ytpc, m=True)
    p.via(xtv_, ysae, m=True)
    p.box("li", ct[1] - LIC / 2, yv, ct[1] + LIC / 2, ytl + wt / 2, m=True)  # VSS

    # --- core, no dummies: TAIL [IN] X [LN] S | S' [LN] X' [IN] TAIL ---
    wc = SA_IN[0]
    assert SA_LN[0] == wc
    gap = 0.55
    items = [END, SA_IN[1], SEC, SA_LN[1], END]
    xc0 = XA - gap / 2 - sum(items)
    ylb = ytl + wt + 0.2                  # TAIL li bar, joined across on met2
    yc = ylb + 0.2
    sc, gc, cc = p.strip(xc0, yc, wc, items, m=True)
    p.box("nsdm", xc0 - IMP, yc - IMP, 2 * XA - xc0 + IMP, yc + wc + IMP)
    p.box("nsdm", 0.55 - IMP, ytl + wt, 2 * XA - 0.55 + IMP, yc)      # one implant with the tail
    p.box("li", ct[0] - LIC / 2, ylb - LIC / 2, cc[0] + LIC / 2, ylb + LIC / 2, m=True)
    p.box("li", cc[0] - LIC / 2, ylb, cc[0] + LIC / 2, yc + 0.3, m=True)
    p.box("li", ct[0] - LIC / 2, ytl + wt / 2, ct[0] + LIC / 2, ylb, m=True)
    p.mcon(cc[0], ylb, m=True, horiz=True)
    p.via(cc[0], ylb, m=True)
    p.box("m2", cc[0] - 0.16, ylb - 0.13, 2 * XA - cc[0] + 0.16, ylb + 0.13)
    ytop = yc + wc
    p.mcons(cc[1], yc + 0.2, ytop - 0.2, m=True)
    p.mcons(cc[2], yc + 0.2, ytop - 0.2, m=True)
    x_sn = cc[2]
    # S / S' from the SR latch gates up to the reset row
    xsg = x_sn
    p.box("poly", xsg - 0.165, ysg - 0.135, gi[0][1], ysg + 0.135, m=True)
    p.pc(xsg, ysg, m=True, horiz=True)
    p.mcon(xsg, ysg, m=True)
    p.box("m1", x_sn - 0.115, ysg - 0.16, x_sn + 0.115, ytop, m=True)

    # --- cross-coupled gates between the core and the LP row ---
    y_pr = ytop + 0.19 + LIC / 2          # pad of the right column (SN), DL/DLB gate contacts
    y_pl = y_pr + 0.34                    # pad of the left column (SP)
    ylp = y_pl + LIC / 2 + 0.235
    xcol = (gc[1][0] + gc[1][1]) / 2
    wl, ll = SA_LP
    p.box("poly", gc[1][0], ytop, gc[1][1], ylp - 0.13, m=True)
    p.pc(xcol, y_pl, horiz=True)
    p.pc(2 * XA - xcol, y_pr, horiz=True)
    p.mcon(x_sn, y_pr)
    p.box("li", x_sn, y_pr - LIC / 2, 2 * XA - xcol, y_pr + LIC / 2)
    p.mcon(2 * XA - x_sn, y_pl)
    p.box("li", xcol, y_pl - LIC / 2, 2 * XA - x_sn, y_pl + LIC / 2)
    xin = (gc[0][0] + gc[0][1]) / 2 - 0.055
    p.box("poly", gc[0][0], ytop, gc[0][1], y_pr, m=True)
    p.pc(xin, y_pr, m=True, horiz=True)
    p.box("li", X_DL - LIC / 2, y_pr - LIC / 2, xin, y_pr + LIC / 2, m=True)
    p.mcon(X_DL, y_pr, m=True, horiz=True)
    p.m1_m3(X_DL, y_pr, m=True)
    p.box("npc", xin - 0.185, y_pr - 0.185, xcol + 0.185, y_pl + 0.185)
    p.box("npc", 2 * XA - xin + 0.185, y_pr - 0.185, 2 * XA - xcol - 0.185, y_pl + 0.185)

    # --- LP row: VDD [LP] S | S' [LP] VDD, gates on the LN columns ---
    xlp0 = gc[1][1] - ll - END
    slp, glp, clp = p.strip(xlp0, ylp, wl, [END, ll, END], m=True)
    p.box("psdm", xlp0 - IMP, ylp - IMP, 2 * XA - xlp0 + IMP, ylp + wl + IMP)
    p.mcons(clp[1], ylp + 0.2, ylp + wl - 0.2, m=True)

    # --- reset row: X [RX] VDD [RS] S | ..., SAE bar below all four gates ---
    wr, lr = SA_RST
    ybar = ylp + wl + 0.13 + 0.21
    yr = ybar + 0.27 + 0.21
    xr0 = x_sn - GC - LIC / 2 - lr - SEC - lr - END
    sr, gr, cr = p.strip(xr0, yr, wr, [END, lr, SEC, lr, END], m=True, ext=(yr - ybar, 0.13))
    p.box("psdm", xr0 - IMP, yr - IMP, 2 * XA - xr0 + IMP, yr + wr + IMP)
    p.box("poly", gr[0][0], ybar, 2 * XA - gr[0][0], ybar + 0.27)
    ysr = ybar + 0.135
    p.pc(XA, ysr, li_v=True, pad=False)
    p.mcon(XA, ysr)
    # SAE up the axis, between S and S'
    p.via(XA, ysae)
    p.box("m1", XA - 0.115, ysae, XA + 0.115, ysr)
    p.box("m1", x_sn - 0.115, ytop, x_sn + 0.115, yr + wr / 2, m=True)
    p.mcon(cr[2], yr + wr / 2, m=True)
    # X: met1 from the core up and over to the reset row
    x_x = cr[0]
    yj = y_pl + 0.2
    p.box("m1", x_x - 0.115, yj - 0.115, cc[1] + 0.115, yj + 0.115, m=True)
    p.box("m1", cc[1] - 0.115, ytop - 0.6, cc[1] + 0.115, yj, m=True)
    p.box("m1", x_x - 0.115, yj, x_x + 0.115, yr + wr / 2, m=True)
    p.mcon(cr[0], yr + wr / 2, m=True)

    # --- n-tap, VDD; the LP and reset VDD sections share one li column up to it ---
    assert abs(clp[0] - cr[1]) < 1e-6
    ytn = yr + wr + 0.3
    yvd = p.tap_row(0.45, PW - 0.45, ytn, True)
    p.strip_m2("VDD", yvd - 0.24, yvd + 0.24, label=False)
    p.rail_vias([0.8, 1.6, 4.0, 4.8], yvd)
    p.box("li", clp[0] - LIC / 2, ylp + 0.2, clp[0] + LIC / 2, yvd, m=True)
    p.box("nwell", 0, ylp - NW, PW, ytn + TAP_H + NW)
    for y in (yvb, yvd):
        p.box("m1", X_EDGE - 0.115, y - 0.145, 0.6, y + 0.145, m=True)
    p.box("m1", X_EDGE - 0.115, yvb, X_EDGE + 0.115, yvd, m=True)

    top = yvd + 0.24
    p.line_m3("DL", X_DL, 0, top)
    p.line_m3("DLB", X_DLB, 0, top)
    p.line_m3("DOUT", X_DOUT, 0, y_q + 0.165)
    p.line_m3("DOUTB", X_DOUTB, 0, y_q + 0.165)
    p.sq("m3", X_DOUT, (ymp + y_q) / 2, 0.33, y_q - ymp + 0.33, m=True)  # between its vias
    return cell


PERIPHERY = [draw_sa, draw_wdrv]


def main():
    layout, top, col, at = build()
    arr = build_array(layout, top, col, at)
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
    os.makedirs(out, exist_ok=True)
    for c in (top, arr):
        path = os.path.join(out, c.name + ".gds")
        opt = db.SaveLayoutOptions()
        opt.add_cell(c.cell_index())
        layout.write(path, opt)
        print("wrote", os.path.normpath(path))


if __name__ == "__main__":
    sys.exit(main())
