"""Writes the synthetic butterflies of tests/cases/snm_* (run from the project root).

Each case is a folder laid out like a run folder of the snm bench: snm_read_r.dat,
snm_read_l.dat, snm_hold_r.dat and snm_hold_l.dat (two columns: forced node, free node, as
ngspice's wrdata writes them), and case.json with the supply and the answers in mV.

The half-cell curves are ideal piecewise-linear inverters,
    f(x) = VDD            for x <= a
           VDD - g (x - a) for a <= x <= a + VDD/g
           0              beyond,
with gain g and trip point t = a + VDD/(2g) (f(t) = VDD/2). Curve A is QB = fA(Q), curve B
is Q = fB(QB). Their squares follow in closed form (see meas/snm.py for the diagonal argument):
in the lobe above the diagonal the best square has its lower-left corner on B's falling
segment and its upper-right corner at A's knee (aA, VDD), which gives
    s_UL = ((g - 1) VDD - g aB + aA) / (g + 1),
and the other lobe follows by exchanging A and B,
    s_LR = ((g - 1) VDD - g aA + aB) / (g + 1),
valid while tA + tB >= VDD (the corner point then lies on the falling segments). For equal
curves both reduce to the textbook VDD (g - 1) / (2 g), and SNM = min(s_UL, s_LR).
The curves are sampled on the bench's own grid (324 steps from 0 to VDD), so the corners of
the ideal curves are cut by at most one step.
"""

import json
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
STEPS = 324


def pwl(x, vdd, g, t, lo=0.0):
    a = t - vdd / (2.0 * g)
    return np.clip(vdd - g * (x - a), lo, vdd)


def square_ul(vdd, g, ta, tb):
    aa, ab = ta - vdd / (2 * g), tb - vdd / (2 * g)
    assert ta + tb >= vdd
    return ((g - 1) * vdd - g * ab + aa) / (g + 1)


def grid(vdd):
    return np.linspace(0.0, vdd, STEPS + 1)


def write_curve(path, x, y, keep=None):
    with open(path, "w") as f:
        for i, (a, b) in enumerate(zip(x, y)):
            if keep is None or keep[i]:
                f.write(" %.10e  %.10e \n" % (a, b))


def write_case(name, vdd, read, hold, answers, cut=None):
    """read, hold: (fA, fB) callables; cut: which file of the read pair to damage and how."""
    folder = os.path.join(HERE, name)
    os.makedirs(folder, exist_ok=True)
    x = grid(vdd)
    for cond, (fa, fb) in (("read", read), ("hold", hold)):
        for side, f in (("r", fa), ("l", fb)):
            keep = None
            if cut and cond == "read" and side == "r":
                keep = cut(x)
            write_curve(os.path.join(folder, "snm_%s_%s.dat" % (cond, side)), x, f(x), keep)
    with open(os.path.join(folder, "case.json"), "w") as f:
        json.dump(dict(vdd=vdd, **answers), f, indent=1)
        f.write("\n")


def main():
    # symmetric: read g = 4, hold g = 8, 1.8 V
    vdd = 1.8
    sym4 = lambda x: pwl(x, vdd, 4, vdd / 2)
    sym8 = lambda x: pwl(x, vdd, 8, vdd / 2)
    write_case("snm_pwl_sym", vdd, (sym4, sym4), (sym8, sym8),
               dict(read_snm_mv=1e3 * vdd * 3 / 8, hold_snm_mv=1e3 * vdd * 7 / 16))

    # skewed: trip points 0.85 V and 1.05 V, g = 5; hold has the curves exchanged
    ga, ta, tb = 5, 0.85, 1.05
    fa = lambda x: pwl(x, vdd, ga, ta)
    fb = lambda x: pwl(x, vdd, ga, tb)
    s1, s2 = square_ul(vdd, ga, ta, tb), square_ul(vdd, ga, tb, ta)
    write_case("snm_pwl_skew", vdd, (fa, fb), (fb, fa),
               dict(read_snm_mv=1e3 * min(s1, s2), hold_snm_mv=1e3 * min(s1, s2),
                    lobe_ul_mv=1e3 * s1, lobe_lr_mv=1e3 * s2))

    # 1.62 V, skewed the other way, g = 6
    vdd2 = 1.62
    fa2 = lambda x: pwl(x, vdd2, 6, 0.90)
    fb2 = lambda x: pwl(x, vdd2, 6, 0.80)
    s1, s2 = square_ul(vdd2, 6, 0.90, 0.80), square_ul(vdd2, 6, 0.80, 0.90)
    sym6 = lambda x: pwl(x, vdd2, 6, vdd2 / 2)
    write_case("snm_pwl_162", vdd2, (fa2, fb2), (sym6, sym6),
               dict(read_snm_mv=1e3 * min(s1, s2), hold_snm_mv=1e3 * vdd2 * 5 / 12))

    # monostable: the left half cannot pull Q below 1.1 V (a read-destroyed cell), so the
    # curves cross once and there is no second lobe: SNM 0
    fm = lambda x: pwl(x, vdd, 4, 0.9, lo=1.1)
    write_case("snm_monostable", vdd, (sym4, fm), (sym4, fm),
               dict(read_snm_mv=0.0, hold_snm_mv=0.0))

    # truncated: the right half of the read stops at 80 % of VDD
    write_case("snm_truncated", vdd, (sym4, sym4), (sym8, sym8), dict(error="truncated"),
               cut=lambda x: x <= 0.8 * vdd)
    # missing points: 10 points gone from the middle of the right half of the read
    write_case("snm_gap", vdd, (sym4, sym4), (sym8, sym8), dict(error="gap"),
               cut=lambda x: (np.arange(len(x)) < 150) | (np.arange(len(x)) >= 160))


if __name__ == "__main__":
    main()
