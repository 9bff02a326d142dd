"""Static noise margin of a 6T cell from its two half-cell transfer curves.

Method (Seevinck, List and Lohstroh, "Static-noise margin analysis of MOS SRAM cells",
IEEE JSSC 22(5), 1987, section III):

The two curves are drawn in one plane, x = V(Q) and y = V(QB):
    curve A, the right half:  y = fR(x)   (Q forced, QB read)
    curve B, the left half:   x = fL(y)   (QB forced, Q read)
Both are non-increasing, so a square of side s fits between them exactly when its
lower-left corner lies on or beyond the lower curve and its upper-right corner on or
within the upper one: its diagonal then runs along (1, 1). Rotating the plane by 45 degrees,
    u = (x - y) / sqrt(2),  v = (x + y) / sqrt(2),
makes both curves single-valued functions v(u), and the side of the largest square at a
given u is |vB(u) - vA(u)| / sqrt(2). The curves are piecewise linear between their samples,
so the difference is piecewise linear over the union of the vertices and its extremes and
sign changes are found exactly there.

Lobes: each curve is first extended beyond its sweep by flat rails (the inverter output
stays where it was at the ends of the sweep), so the difference always has one sign at the
far left and the other at the far right. The runs of one sign between sign changes are the
regions between the curves; the two end runs are the open tails outside the stable points,
and only the runs between two crossings are lobes. A bistable cell has two lobes; the SNM is
the largest square of the smaller one. A monostable butterfly (one crossing) has no lobe and
gives 0 V.

A sweep that does not span 0..VDD, has missing points or is not finite is an error
(SweepError), never a margin.

Run as a script (the snm bench's post), it reads snm_read_r.dat, snm_read_l.dat,
snm_hold_r.dat and snm_hold_l.dat from $SIGNOFF_DIR (two columns: forced node, free node)
and prints read_snm_mv and hold_snm_mv; it exits non-zero on any error.
"""

import os
import sys

import numpy as np

try:
    from meas.run import SweepError, supply_from_env
except ImportError:          # run as a script, python3 meas/NAME.py: meas/ is on the path
    from run import SweepError, supply_from_env

SQRT2 = np.sqrt(2.0)
# an end of the sweep may miss 0 or VDD by at most this share of one step
SPAN_TOL_STEPS = 0.5
# any step this many times the median step means a missing point
GAP_TOL_STEPS = 1.5
# fewest points that a half-cell curve may have
MIN_POINTS = 20
# differences smaller than this (volts) are taken as touching, not as a crossing
TOUCH_V = 1e-9


def load_curve(path):
    """Two columns (forced node, free node) as written by ngspice's wrdata; header lines skipped."""
    rows = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts:
                continue
            try:
                vals = [float(p) for p in parts[:2]]
            except ValueError:
                continue  # a header line
            if len(vals) != 2:
                raise SweepError("%s: a line with fewer than two columns" % path)
            rows.append(vals)
    if not rows:
        raise SweepError("%s: no data" % path)
    a = np.array(rows)
    return a[:, 0], a[:, 1]


def check_sweep(vin, vout, vdd):
    """Raise SweepError unless vin runs evenly from 0 to vdd with no missing point."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.shape != vout.shape or vin.ndim != 1:
        raise SweepError("input and output columns differ in length")
    if len(vin) < MIN_POINTS:
        raise SweepError("only %d points (at least %d)" % (len(vin), MIN_POINTS))
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise SweepError("non-finite values in the sweep")
    steps = np.diff(vin)
    if np.any(steps <= 0):
        raise SweepError("the swept input is not strictly rising")
    step = float(np.median(steps))
    if steps.max() > GAP_TOL_STEPS * step:
        raise SweepError("missing points: a step of %.4g V where the sweep steps %.4g V"
                         % (steps.max(), step))
    if vin[0] > SPAN_TOL_STEPS * step:
        raise SweepError("the sweep starts at %.4g V, not at 0 V" % vin[0])
    if vin[-1] < vdd - SPAN_TOL_STEPS * step:
        raise SweepError("the sweep stops at %.4g V, short of VDD = %.4g V" % (vin[-1], vdd))


def _rotated(x, y):
    """A curve's vertices in the 45-degree frame, sorted by u; u must be single-valued."""
    u = (x - y) / SQRT2
    v = (x + y) / SQRT2
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        raise SweepError("a curve is not a falling transfer curve (u is not single-valued)")
    return u, v


def _runs(sign):
    """(start, stop, sign) of each maximal run of equal non-zero sign; zeros are skipped."""
    runs = []
    idx = np.nonzero(sign)[0]
    start = None
    for k, i in enumerate(idx):
        if start is None:
            start, cur = i, sign[i]
        elif sign[i] != cur:
            runs.append((start, idx[k - 1] + 1, cur))
            start, cur = i, sign[i]
    if start is not None:
        runs.append((start, idx[-1] + 1, cur))
    return runs


def lobes(qr, qbr, qbl, ql):
    """Each lobe of a butterfly as (sign, side, corner): sign 1 where the left-half curve lies
    above the other, -1 below; side of its largest square (volts); the square's lower-left
    corner (Q, QB).

    qr, qbr: right half, Q forced and QB read (curve QB = fR(Q)).
    qbl, ql: left half, QB forced and Q read (curve Q = fL(QB)).
    """
    qr, qbr, qbl, ql = (np.asarray(a, dtype=float) for a in (qr, qbr, qbl, ql))
    span = max(qr.max() - qr.min(), qbl.max() - qbl.min())
    ext = 2.0 * span
    # curve A in the (Q, QB) plane, extended by horizontal rails (output held)
    ax = np.concatenate(([qr[0] - ext], qr, [qr[-1] + ext]))
    ay = np.concatenate(([qbr[0]], qbr, [qbr[-1]]))
    # curve B in the (Q, QB) plane, extended by vertical rails
    by = np.concatenate(([qbl[0] - ext], qbl, [qbl[-1] + ext]))
    bx = np.concatenate(([ql[0]], ql, [ql[-1]]))
    ua, va = _rotated(ax, ay)
    ub, vb = _rotated(bx, by)
    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if not lo < hi:
        raise SweepError("the two curves do not overlap")
    u = np.union1d(ua, ub)
    u = u[(u >= lo) & (u <= hi)]
    d = np.interp(u, ub, vb) - np.interp(u, ua, va)
    sign = np.where(d > TOUCH_V, 1, np.where(d < -TOUCH_V, -1, 0))
    out = []
    for start, stop, s in _runs(sign)[1:-1]:  # the end runs are the open tails, never lobes
        k = start + int(np.abs(d[start:stop]).argmax())
        # the square's diagonal runs along v from the lower curve, at u[k]
        vlow = min(np.interp(u[k], ua, va), np.interp(u[k], ub, vb))
        out.append((s, float(abs(d[k])) / SQRT2, ((vlow + u[k]) / SQRT2, (vlow - u[k]) / SQRT2)))
    return out


def lobe_squares(qr, qbr, qbl, ql):
    """Largest squares (volts) in the two lobes of a butterfly: (side_1, side_2) for the lobe
    where the left-half curve lies above the other and for the lobe where it lies below; a
    missing lobe gives 0 (halves as in lobes)."""
    best = {1: 0.0, -1: 0.0}
    for s, side, _ in lobes(qr, qbr, qbl, ql):
        best[s] = max(best[s], side)
    return best[1], best[-1]


def butterfly_snm(qr, qbr, qbl, ql, vdd=None):
    """SNM (volts): the side of the largest square in the smaller lobe; 0 if monostable.

    With vdd given, both sweeps are first checked to span 0..vdd with no missing point.
    """
    if vdd is not None:
        check_sweep(qr, qbr, vdd)
        check_sweep(qbl, ql, vdd)
    return min(lobe_squares(qr, qbr, qbl, ql))


def snm_from_files(right_path, left_path, vdd):
    """SNM (volts) from the two wrdata files of one condition."""
    qr, qbr = load_curve(right_path)
    qbl, ql = load_curve(left_path)
    return butterfly_snm(qr, qbr, qbl, ql, vdd)


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = supply_from_env()
        figures = [(cond, snm_from_files(os.path.join(folder, "snm_%s_r.dat" % cond),
                                         os.path.join(folder, "snm_%s_l.dat" % cond), vdd))
                   for cond in ("read", "hold")]
    except (OSError, SweepError) as err:
        print("snm: %s" % err, file=sys.stderr)
        return 1
    for cond, snm in figures:
        print("%s_snm_mv = %.2f" % (cond, 1e3 * snm))
    return 0


if __name__ == "__main__":
    sys.exit(main())
