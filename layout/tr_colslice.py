"""tr_colslice: the drawn even column of one bit (klayout.db, layers only).

Run with $PYTHON_EXE layout/tr_colslice.py; writes build/gds/tr_colslice.gds.
Conventions (layers, metal directions, line positions) in layout/CONVENTIONS.txt.
"""
import os
import sys

import klayout.db as db

# ---- device sizes (um), as in the cells' SPICE files ----
PD_W, PD_L = 1.30, 0.20      # tr_cell pull-down
AX_W, AX_L = 0.55, 0.20      # tr_cell access
PU_W, PU_L = 0.42, 0.40      # tr_cell pull-up
PC_W, PC_L = 0.84, 0.15      # tr_precharge BL/BLB
EQ_W, EQ_L = 0.42, 0.15      # tr_precharge equalizer
MN_W, MN_L = 1.00, 0.15      # tr_muxleg NMOS
MP_W, MP_L = 1.00, 0.15      # tr_muxleg PMOS

# ---- pitch ----
CW = 5.84                    # cell width = column pitch
CH = 1.40                    # cell height
XBL = 1.26                   # BL met1 centre (BLB at CW - XBL)
NROW = 16
GAP = 1.3                    # between the periphery blocks (no abutment rule)
PX = 0.12                    # x of the periphery blocks' frame (5.6 wide)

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


def box(cell, lay, x0, y0, x1, y1):
    cell.shapes(L[lay]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def sq(cell, lay, xc, yc, a):
    box(cell, lay, xc - a / 2, yc - a / 2, xc + a / 2, yc + a / 2)


def label(cell, metal, name, x, y):
    cell.shapes(L[metal + "_lbl"]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def pin(cell, metal, name, x0, y0, x1, y1):
    box(cell, metal + "_pin", x0, y0, x1, y1)
    label(cell, metal, name, (x0 + x1) / 2, (y0 + y1) / 2)


# ---- contacts and via stacks (centre xc, yc) ----
def licon_diff(c, xc, yc):
    """licon on diffusion with li over it (0.08 along x)."""
    sq(c, "licon", xc, yc, 0.17)
    box(c, "li", xc - 0.165, yc - 0.085, xc + 0.165, yc + 0.085)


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
    yb = 1.07                        # access gate
    xc2 = xm + 0.17                  # gate contact of this inverter (right of centre)
    xwl = ax0 - 0.19 - 0.085         # wordline poly contact
    xbl = (ax0 + nl1) / 2
    xvss = 0.115
    ywl = 1.16
    yc = 0.30                        # inverter gate contact
    xvdda = xm - 0.205               # VDDA met1 contact, clear of the gate contact's li
    half = db.Cell  # noqa: F841 (marker)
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
    box(c, "li", 0.03, yc - 0.085, nl1 - 0.3 + 0.165, yc + 0.085)
    box(c, "li", CW - nl1 + 0.3 - 0.165, yc - 0.085, CW - 0.03, yc + 0.085)
    box(c, "li", xm - 0.565, yc - 0.085, xm + 0.565, yc + 0.085)
    for x in (0.115, CW - 0.115, xm):
        sq(c, "mcon", x, yc, 0.17)
    # met1 lines through, VSS joined on met2 across the column
    box(c, "m1", 0.0, yb, 0.23, 0.0)
    box(c, "m1", CW - 0.23, yb, CW, 0.0)
    box(c, "m1", xm - 0.32, yb, xm + 0.32, 0.0)
    for x in (XBL, CW - XBL):
        box(c, "m1", x - 0.115, yb, x + 0.115, 0.0)
    # VSS across on met2 (both edge lines and the VSS strap)
    for x in (0.14, CW - 0.14):
        sq(c, "via", x, yc, 0.15)
    box(c, "m1", 0.0, yc - 0.16, 0.3, yc + 0.16)
    box(c, "m1", CW - 0.3, yc - 0.16, CW, yc + 0.16)
    box(c, "m2", 0.0, yc - 0.16, CW, yc + 0.16)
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
    xbl, xblb = 1.26, CW - 1.26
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
    # PRE_B poly contact at the left end, up to met2 and the PRE_B met3 strap
    xp = 0.3
    box(c, "poly", xp, yg - PC_L / 2, xbl - PC_W / 2, yg + PC_L / 2)
    polycon(c, xp, yg)
    mcon(c, xp, yg)
    via1(c, xp, yg)
    box(c, "m2", xp - 0.16, yg - 0.13, PX + 2.8 + 0.185, yg + 0.13)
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
        xd = PX + (1.25 if x < xm else 4.35)
        box(c, "li", xi - 0.085, pt, xi + 0.085, nb)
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


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    layers(layout)
    top = layout.create_cell("tr_colslice")
    cell = draw_cell(layout)
    tap = draw_tap(layout)
    pre, pre_y = draw_precharge(layout)
    mux, mux_y = draw_muxleg(layout)
    # from the bottom: tr_sa, tr_wdrv, tr_muxleg, tap row, 16 cells, tap row, tr_precharge
    per = []
    y = 0.0
    for fn in PERIPHERY:
        pc = fn(layout, L)
        ports = strip_labels(pc)
        h = pc.dbbox().top
        top.insert(db.DCellInstArray(pc.cell_index(), db.DTrans(db.DVector(PX, y))))
        per.append((pc.name, y, h, ports))
        y += h + GAP
    ymux = y
    top.insert(db.DCellInstArray(mux.cell_index(), db.DTrans(db.DVector(0, ymux))))
    y0 = ymux + mux_y["top"] + 1.45 + 0.3
    for i in range(NROW):
        if i % 2 == 0:
            t = db.DTrans(db.DVector(0, y0 + i * CH))
        else:
            t = db.DTrans(db.DTrans.M0, db.DVector(0, y0 + (i + 1) * CH))
        top.insert(db.DCellInstArray(cell.cell_index(), t))
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(0, y0))))
    ytop = y0 + NROW * CH
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, ytop))))
    ypre = ytop + 2.75
    top.insert(db.DCellInstArray(pre.cell_index(), db.DTrans(db.DVector(0, ypre))))
    ybot = 0.0
    # the blocks' met3 lines joined across the gaps, their strips onto the slice's straps
    strap = {"VSS": 0.4, "VDD": 5.2, "PRE_B": 2.8}
    for (name, yb, h, ports) in per:
        for x in (1.25, 4.35):
            box(top, "m3", PX + x - 0.15, yb, PX + x + 0.15, ymux + 0.1)
        for (net, m, x, y) in ports:
            if m == "m2" and net in strap:
                via2(top, PX + strap[net], yb + y)
            elif net in ("WEN", "DIN", "SAE", "DOUT", "DOUTB"):
                label(top, m, net, PX + x, yb + y)
    # bitlines: array to precharge, mux leg to array
    for x in (XBL, CW - XBL):
        box(top, "m1", x - 0.115, ytop, x + 0.115, ypre)
        box(top, "m1", x - 0.115, ymux + mux_y["top"] - 0.2, x + 0.115, y0)
    # met3 straps: VSS, PRE_B, VDD
    ysv = (y0 - 1.055, ytop + 1.055)               # the tap rows' met2 VSS bars
    box(top, "m3", PX + 0.15, ybot, PX + 0.65, ysv[1] + 0.3)
    for y in ysv:
        via2(top, PX + 0.4, y)
    box(top, "m3", PX + 2.65, ybot, PX + 2.95, ypre + pre_y["pre_b"] + 0.165)
    via2(top, PX + 2.8, ypre + pre_y["pre_b"])
    box(top, "m3", PX + 4.95, ybot, PX + 5.45, ypre + pre_y["vdd"] + 0.3)
    via2(top, PX + 5.2, ypre + pre_y["vdd"])
    via2(top, PX + 5.2, ymux + mux_y["vdd"])
    # ports
    for i in range(NROW):
        yw = y0 + i * CH + (1.16 if i % 2 == 0 else CH - 1.16)
        label(top, "m2", "WL%d" % i, 1.5, yw)
    label(top, "m1", "BL", XBL, y0 + 0.7)
    label(top, "m1", "BLB", CW - XBL, y0 + 0.7)
    label(top, "m1", "VDDA", CW / 2, y0 + 0.7)
    label(top, "m2", "SEL", 3.0, ymux + mux_y["sel"])
    label(top, "m2", "SELB", 3.0, ymux + mux_y["selb"])
    label(top, "m3", "VSS", PX + 0.4, y0)
    label(top, "m3", "VDD", PX + 5.2, y0)
    label(top, "m3", "PRE_B", PX + 2.8, y0)
    label(top, "m3", "DL", PX + 1.25, ymux + 0.5)
    label(top, "m3", "DLB", PX + 4.35, ymux + 0.5)
    return layout, top


PERIPHERY = []


def main():
    layout, top = build()
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, "tr_colslice.gds")
    layout.write(path)
    print("wrote", os.path.normpath(path))


if __name__ == "__main__":
    sys.exit(main())
