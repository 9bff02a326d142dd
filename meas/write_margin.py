"""Write margin of a 6T cell from a rising sweep of bitline levels.

Definition (locked): the bitline voltage, rising from 0 V, at which the cell no longer flips.
The bench holds a 1 in the cell, turns the wordline on with BLB at VDD, forces BL to a level
V and lets the cell settle, starting every level again from the held state. A level flips
when Q ends below VDD/2.

The margin is the midpoint between the first level, counted up from 0 V, that does not flip
and the level just below it (which flipped). A cell that does not flip even at 0 V has no
margin: 0 V, and the sample is kept like any other.

Errors (SweepError; the script exits non-zero):
  - no levels, or no level at 0 V;
  - a gap between neighbouring levels wider than the coarse step (missing levels);
  - every level flips: if the levels stop short of VDD the boundary was never reached (a
    truncated sweep); if they reach VDD, even a read flips the cell, which is no margin either.
A level that flips again above the first one that held does not change the margin (the
definition counts up from 0 V); it is reported on stderr.

Run as a script (the write_margin bench's post), it reads wm_levels.dat from $SIGNOFF_DIR
(one line per level: V(BL), V(Q) at the end; lines starting with * or # are comments) and
prints write_margin_mv.
"""

import os
import sys

import numpy as np

try:
    from meas.run import SweepError, supply_from_env
except ImportError:          # run as a script, python3 meas/NAME.py: meas/ is on the path
    from run import SweepError, supply_from_env

# the bench's coarse step; a wider gap between levels means that levels are missing
COARSE_STEP_V = 0.020
GAP_TOL = 1.05
# the lowest level must be 0 V within this
ZERO_TOL_V = 1e-4


def load_levels(path):
    """(V, Q_end) arrays from a level file."""
    levels, q = [], []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            text = line.strip()
            if not text or text[0] in "*#":
                continue
            parts = text.split()
            try:
                levels.append(float(parts[0]))
                q.append(float(parts[1]))
            except (ValueError, IndexError):
                raise SweepError("%s:%d: not a 'V Q' line: %r" % (path, n, text))
    return np.array(levels), np.array(q)


def write_margin(levels, q_end, vdd, step=COARSE_STEP_V):
    """Write margin (volts) from levels V and the final V(Q) of each.

    Returns (margin, info) where info names the bracket and any level that flipped again.
    """
    v = np.asarray(levels, dtype=float)
    q = np.asarray(q_end, dtype=float)
    if v.size == 0:
        raise SweepError("no levels")
    if v.shape != q.shape:
        raise SweepError("levels and results differ in number")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(q))):
        raise SweepError("non-finite level or result")
    order = np.argsort(v, kind="stable")
    v, q = v[order], q[order]
    flips = q < 0.5 * vdd
    same = np.diff(v) == 0
    if np.any(same & (flips[1:] != flips[:-1])):
        raise SweepError("one level both flips and holds")
    if abs(v[0]) > ZERO_TOL_V:
        raise SweepError("the sweep starts at %.4g V, not at 0 V" % v[0])
    if v.size > 1 and np.diff(v).max() > GAP_TOL * step:
        i = int(np.argmax(np.diff(v)))
        raise SweepError("levels missing between %.4g V and %.4g V" % (v[i], v[i + 1]))
    held = np.nonzero(~flips)[0]
    if held.size == 0:
        if v[-1] < vdd - GAP_TOL * step:
            raise SweepError("every level up to %.4g V flips: the sweep stops before the "
                             "flip boundary (VDD = %.4g V)" % (v[-1], vdd))
        raise SweepError("the cell flips at every level up to VDD = %.4g V: even a read "
                         "flips it" % vdd)
    first = int(held[0])
    info = {"first_held_v": float(v[first]), "reflips_v": [float(x) for x in v[first:][flips[first:]]]}
    if first == 0:
        info["last_flip_v"] = None
        return 0.0, info
    info["last_flip_v"] = float(v[first - 1])
    return 0.5 * (v[first - 1] + v[first]), info


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = supply_from_env()
        levels, q_end = load_levels(os.path.join(folder, "wm_levels.dat"))
        margin, info = write_margin(levels, q_end, vdd)
    except (OSError, SweepError) as err:
        print("write_margin: %s" % err, file=sys.stderr)
        return 1
    if info["reflips_v"]:
        print("write_margin: levels above the first hold flip again: %s"
              % ", ".join("%.4g" % x for x in info["reflips_v"]), file=sys.stderr)
    print("write_margin_mv = %.2f" % (1e3 * margin))
    return 0


if __name__ == "__main__":
    sys.exit(main())
