"""Writes the made-up level files of tests/cases/wm_*.dat (run from the project root).

Each file is laid out as benches/write_margin.sp writes wm_levels.dat: a comment line, then
one line "V(BL) V(Q)_end" per level, coarse levels 20 mV apart from 0 V up, then the fine
levels 2 mV apart. A level flips when V(Q) ends below VDD/2 (VDD = 1.8 V here). The answers
are in tests/test_write_margin.py.
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
LOW, HIGH = 0.12, 1.6  # V(Q) at the end of a level that flipped / held


def coarse(top=VDD):
    n = int(round(top / 0.02))
    return [round(0.02 * k, 6) for k in range(n + 1)]


def write(name, levels, boundary):
    """boundary: the first level that holds (every level below it flips)."""
    with open(os.path.join(HERE, name), "w") as f:
        f.write("* V(BL) V(Q) at 10 ns, each level from the held state\n")
        for v in levels:
            f.write("%g %g\n" % (v, LOW if v < boundary - 1e-9 else HIGH))


def main():
    # flips up to 0.650 V, holds from 0.652 V: the margin is 0.651 V
    fine = [round(0.64 + 0.002 * j, 6) for j in range(1, 10)]
    write("wm_known.dat", coarse() + fine, 0.652)
    # coarse levels only: flips up to 0.44 V, holds from 0.46 V: 0.45 V
    write("wm_coarse.dat", coarse(), 0.46)
    # never flips, not even at 0 V: 0 V, kept
    write("wm_never.dat", coarse(), 0.0)
    # the sweep stops at 0.5 V while every level still flips: an error
    write("wm_truncated.dat", coarse(0.5), 1.0)
    # levels from 0.30 V to 0.40 V are missing: an error
    write("wm_gap.dat", [v for v in coarse() if not 0.29 < v < 0.41], 0.652)
    # the sweep does not start at 0 V: an error
    write("wm_no_zero.dat", [v for v in coarse() if v > 0.05], 0.652)
    # flips at every level up to VDD (read-unstable): an error, never a margin of VDD
    write("wm_all_flip.dat", coarse(), 9.0)


if __name__ == "__main__":
    main()
