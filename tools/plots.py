#!/usr/bin/env python3
"""The datasheet's plots in doc/: read butterfly, FAST and SAFE reads at ss_hot, access time.

PNGs are drawn through ImageMagick (magick, from an MVG file in build/plots/): the project
imports no plotting package.
"""

import argparse
import csv
import datetime
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import snm as snm_meas  # noqa: E402

OUT = os.path.join(ROOT, "build", "plots")
DOC = os.path.join(ROOT, "doc")
CORNERS = ["tt", "ss_hot", "ff_hot", "sf_cold", "fs_hot"]
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#7f7f7f", "#8c564b"]
# the plotted read: cycle 1 of read_timing, word 30 = row 15 of the even column (the drawn
# slice), every bit 1; bit 0's lines
READ_VECTORS = ["v(clk)", "v(xram.xs.wl15)", "v(xram.xs.xb0.ble)", "v(xram.xs.xb0.blbe)",
                "v(xram.xs.sae)", "v(q0)"]
READ_LABELS = ["CLK", "WL15", "BL", "BLB", "SAE", "Q0"]
READ_COLOURS = ["#a0a0a0", "#d62728", "#1f77b4", "#17becf", "#ff7f0e", "#000000"]
READ_WINDOW_NS = (19.5, 27.0)


# ---------------------------------------------------------------- drawing

def nice_ticks(lo, hi, count=6):
    raw = (hi - lo) / count
    mag = 10 ** math.floor(math.log10(raw))
    step = next(m * mag for m in (1, 2, 2.5, 5, 10) if m * mag >= raw)
    first = math.ceil(lo / step - 1e-9) * step
    return [first + k * step for k in range(int((hi - first) / step + 1e-9) + 1)]


def fmt(v):
    return ("%.3f" % v).rstrip("0").rstrip(".") if v != 0 else "0"


class Figure:
    """One chart, written as MVG and converted by ImageMagick."""

    def __init__(self, xlim, ylim, title, xlabel, ylabel, caption, size=(640, 420), xticks=None,
                 legend_at="right"):
        self.w, self.h = size
        self.legend_at = legend_at
        self.left, self.right, self.top, self.bottom = 64, 84 if legend_at == "outside" else 16, 44, 70
        self.xlim, self.ylim = xlim, ylim
        self.cmds = ["viewbox 0 0 %d %d" % size, "fill white", "rectangle 0,0 %d,%d" % size,
                     "font DejaVu-Sans"]
        self.legend = []
        self.xticks = xticks or [(t, fmt(t)) for t in nice_ticks(*xlim)]
        self._axes(title, xlabel, ylabel, caption)

    def px(self, x):
        x0, x1 = self.xlim
        return self.left + (x - x0) / (x1 - x0) * (self.w - self.left - self.right)

    def py(self, y):
        y0, y1 = self.ylim
        return self.h - self.bottom - (y - y0) / (y1 - y0) * (self.h - self.top - self.bottom)

    def text(self, x, y, s, size=11, anchor="start", colour="black", rotate=0):
        s = s.replace("\\", "\\\\").replace('"', '\\"')
        self.cmds += ["push graphic-context", "translate %.1f,%.1f" % (x, y), "rotate %d" % rotate,
                      "fill %s" % colour, "stroke none", "font-size %d" % size,
                      "text-anchor %s" % anchor, 'text 0,0 "%s"' % s, "pop graphic-context"]

    def _axes(self, title, xlabel, ylabel, caption):
        xa, xb = self.px(self.xlim[0]), self.px(self.xlim[1])
        ya, yb = self.py(self.ylim[0]), self.py(self.ylim[1])
        self.cmds += ["fill none", "stroke #000000", "stroke-width 1",
                      "rectangle %.1f,%.1f %.1f,%.1f" % (xa, yb, xb, ya)]
        for t, label in self.xticks:
            self.cmds += ["stroke #e0e0e0", "line %.1f,%.1f %.1f,%.1f" % (self.px(t), ya, self.px(t), yb)]
            self.text(self.px(t), ya + 14, label, 10, "middle")
        for t in nice_ticks(*self.ylim):
            self.cmds += ["stroke #e0e0e0", "line %.1f,%.1f %.1f,%.1f" % (xa, self.py(t), xb, self.py(t))]
            self.text(xa - 4, self.py(t) + 4, fmt(t), 10, "end")
        self.text((xa + xb) / 2, ya + 30, xlabel, 11, "middle")
        self.text(16, (ya + yb) / 2, ylabel, 11, "middle", rotate=-90)
        self.text(self.w / 2, 20, title, 13, "middle")
        for k, line in enumerate(caption):
            self.text(8, self.h - 22 + 12 * k, line, 9, "start", "#404040")

    def line(self, xs, ys, colour, label=None, width=1.6, dash=None):
        pts = " ".join("%.2f,%.2f" % (self.px(x), self.py(y)) for x, y in zip(xs, ys))
        self.cmds += ["fill none", "stroke %s" % colour, "stroke-width %.1f" % width]
        self.cmds += ["stroke-dasharray %s" % dash] if dash else ["stroke-dasharray none"]
        self.cmds += ["polyline " + pts, "stroke-dasharray none"]
        if label:
            self.legend.append((label, colour))

    def rect(self, x0, y0, x1, y1, colour, label=None):
        self.cmds += ["fill none", "stroke %s" % colour, "stroke-width 1.6",
                      "rectangle %.1f,%.1f %.1f,%.1f" % (self.px(x0), self.py(y1), self.px(x1), self.py(y0))]
        if label:
            self.legend.append((label, colour))

    def marker(self, x, y, colour, label=None):
        self.cmds += ["fill %s" % colour, "stroke none",
                      "circle %.1f,%.1f %.1f,%.1f" % (self.px(x), self.py(y), self.px(x) + 3.5, self.py(y))]
        if label:
            self.legend.append((label, colour))

    def save(self, name):
        x = {"right": self.w - self.right - 8, "left": self.left + 8, "outside": self.w - 76}[self.legend_at]
        y = self.top + 14
        for label, colour in self.legend:
            if self.legend_at == "right":
                self.cmds += ["stroke %s" % colour, "stroke-width 2.5",
                              "line %.1f,%.1f %.1f,%.1f" % (x - 18, y - 4, x, y - 4)]
                self.text(x - 22, y, label, 10, "end")
            else:
                self.cmds += ["stroke %s" % colour, "stroke-width 2.5",
                              "line %.1f,%.1f %.1f,%.1f" % (x, y - 4, x + 18, y - 4)]
                self.text(x + 22, y, label, 10, "start")
            y += 14
        os.makedirs(OUT, exist_ok=True)
        mvg = os.path.join(OUT, name + ".mvg")
        with open(mvg, "w") as f:
            f.write("\n".join(self.cmds) + "\n")
        png = os.path.join(DOC, name + ".png")
        subprocess.run(["magick", "mvg:" + mvg, "-strip", "-colors", "64", png], check=True)
        print("wrote", os.path.relpath(png, ROOT))


# ---------------------------------------------------------------- runs named in captions

def commit_of(folder):
    r = subprocess.run(["git", "-C", folder, "log", "-1", "--format=%h"], capture_output=True, text=True)
    return r.stdout.strip() or "unknown commit"


def report_name(report):
    folder = os.path.dirname(os.path.abspath(report))
    day = datetime.datetime.utcfromtimestamp(os.path.getmtime(report)).strftime("%Y-%m-%d")
    return "sign-off report of %s, %s" % (commit_of(folder), day)


# ---------------------------------------------------------------- read butterfly

def smaller_lobe_square(qr, qbr, qbl, ql):
    """(side, lower-left corner) of the largest square in the smaller lobe (meas/snm.py)."""
    _, side, corner = min(snm_meas.lobes(qr, qbr, qbl, ql), key=lambda lobe: lobe[1])
    return side, corner


def plot_butterfly(snm_dir, run_name):
    qr, qbr = snm_meas.load_curve(os.path.join(snm_dir, "snm_read_r.dat"))
    qbl, ql = snm_meas.load_curve(os.path.join(snm_dir, "snm_read_l.dat"))
    side, (x0, y0) = smaller_lobe_square(qr, qbr, qbl, ql)
    check = snm_meas.butterfly_snm(qr, qbr, qbl, ql)
    assert abs(side - check) < 1e-6, (side, check)
    vmax = max(qr.max(), qbl.max())
    fig = Figure((0, vmax + 0.05), (0, vmax + 0.05), "Read butterfly, tt, WL on, bitlines at VDD: SNM = %.0f mV" % (1e3 * side),
                 "V(Q) (V)", "V(QB) (V)", [run_name], size=(480, 480))
    fig.line(qr, qbr, COLOURS[0], "QB from Q forced")
    fig.line(ql, qbl, COLOURS[1], "Q from QB forced")
    fig.rect(x0, y0, x0 + side, y0 + side, COLOURS[2], "largest square")
    fig.save("snm_butterfly_tt")


# ---------------------------------------------------------------- reads at ss_hot

def read_sim(report, speed, name):
    """Reruns the report's read_timing deck at ss_hot with the plotted lines saved (build/plots)."""
    src_root = os.path.dirname(os.path.abspath(report))
    src = os.path.join(src_root, "spec", "read_timing", "ss_hot_speed_%d" % speed)
    dst = os.path.join(OUT, name)
    data = os.path.join(dst, "read.dat")
    if os.path.exists(data):
        return data, dst
    os.makedirs(dst, exist_ok=True)
    shutil.copy(os.path.join(src, "cells.spice"), dst)
    deck = open(os.path.join(src, "run.sp")).read()
    deck, n = re.subn(r"^(save .*)$", lambda m: m.group(1) + " " + " ".join(READ_VECTORS),
                      deck, count=1, flags=re.M)
    deck, k = re.subn(r"^(tran .*)$", lambda m: m.group(1) + "\nset wr_singlescale\nwrdata read.dat "
                      + " ".join(READ_VECTORS), deck, count=1, flags=re.M)
    if n != 1 or k != 1:
        sys.exit("plots: no save or tran line in %s" % src)
    with open(os.path.join(dst, "run.sp"), "w") as f:
        f.write(deck)
    # the report's own start-up file (one thread, the kit's ngspice behaviour)
    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.join(src_root, "spice"))
    with open(os.path.join(dst, "run.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=dst, env=env, stdout=log, stderr=subprocess.STDOUT)
    if not os.path.exists(data):
        sys.exit("plots: ngspice wrote no %s (see its run.log)" % data)
    return data, dst


def crossing(t, v, level, after):
    for i in range(1, len(t)):
        if t[i] > after and (v[i - 1] - level) * (v[i] - level) <= 0 and v[i] != v[i - 1]:
            return t[i - 1] + (level - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1])
    return None


def plot_read(report, speed, run_name):
    setting = "FAST" if speed else "SAFE"
    data, dst = read_sim(report, speed, "read_%s" % setting.lower())
    a = np.loadtxt(data)
    t = a[:, 0] * 1e9
    cols = [a[:, 1 + k] for k in range(len(READ_VECTORS))]
    keep = (t >= READ_WINDOW_NS[0]) & (t <= READ_WINDOW_NS[1])
    vdd = cols[0].max()
    tc = crossing(t, cols[0], vdd / 2, READ_WINDOW_NS[0])
    tq = crossing(t, cols[5], vdd / 2, tc)
    log = open(os.path.join(dst, "run.log")).read()
    tacc = re.search(r"^t_access_ns\s*=\s*(\S+)", log, re.M)
    title = "%s read at ss_hot, row 15 of the drawn slice, bit 0: CLK to Q0 %.2f ns" % (setting, tq - tc)
    caption = [run_name, "read_timing, ss_hot (1.62 V, 125 C), speed=%d, no mismatch; the deck's worst "
               "access over its reads and bits: %s ns" % (speed, tacc.group(1) if tacc else "not printed")]
    fig = Figure(READ_WINDOW_NS, (-0.1, vdd + 0.1), title, "time (ns)", "V", caption, size=(760, 420),
                 legend_at="outside")
    for label, colour, v in zip(READ_LABELS, READ_COLOURS, cols):
        fig.line(t[keep], v[keep], colour, label, dash="4 3" if label == "CLK" else None)
    fig.save("read_%s_ss_hot" % setting.lower())


# ---------------------------------------------------------------- access per corner

def access_by_corner(report):
    spec = os.path.join(os.path.dirname(os.path.abspath(report)), "spec", "read_timing")
    out = {}
    for corner in CORNERS:
        for speed in (1, 0):
            log = os.path.join(spec, "%s_speed_%d" % (corner, speed), "run.log")
            m = re.search(r"^t_access_ns\s*=\s*(\S+)", open(log).read(), re.M) if os.path.exists(log) else None
            out[corner, speed] = float(m.group(1)) if m else None
    return out


def plot_access(report, run_name):
    acc = access_by_corner(report)
    views = {}
    with open(os.path.join(os.path.dirname(os.path.abspath(report)), "spec", "values.csv")) as f:
        for row in csv.DictReader(f):
            if row["row"] == "read_errors":
                views.setdefault(row["netlist"], 0)
    top = max(v for v in acc.values() if v is not None)
    fig = Figure((-0.5, len(CORNERS) - 0.5), (0, max(5.0, top * 1.15)),
                 "Read access, CLK to Q (worst bit and read), per corner and setting",
                 "corner", "ns",
                 [run_name + "; read_timing at each corner, speed=1 and 0, no mismatch",
                  "netlist as the report names it: %s; FAST limit 4.0 ns at ss_hot" % ", ".join(sorted(views))],
                 size=(640, 420), xticks=list(enumerate(CORNERS)), legend_at="left")
    fig.line([-0.5, len(CORNERS) - 0.5], [4.0, 4.0], "#7f7f7f", "FAST limit", width=1.2, dash="6 4")
    for speed, colour, name in ((1, COLOURS[0], "FAST"), (0, COLOURS[1], "SAFE")):
        xs = [k for k, c in enumerate(CORNERS) if acc[c, speed] is not None]
        ys = [acc[CORNERS[k], speed] for k in xs]
        for x, y in zip(xs, ys):
            fig.marker(x, y, colour, name if x == xs[0] else None)
            fig.text(fig.px(x) + 6, fig.py(y) - 6, "%.2f" % y, 10, "start", colour)
    fig.save("access_by_corner")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", default="build/signoff/tittle_ram/report.json",
                    help="a sign-off report.json; its folder's spec/ gives the access and read decks")
    ap.add_argument("--snm", default="build/plots/snm_tt/spec/snm/tt",
                    help="a snm run folder at tt (snm_read_r.dat, snm_read_l.dat)")
    ap.add_argument("--snm-run", default=None, help="how the snm run is named in the caption")
    ap.add_argument("--sim-only", action="store_true", help="run the two read decks and stop")
    args = ap.parse_args()
    os.chdir(ROOT)
    name = report_name(args.report)
    if args.sim_only:
        for speed in (1, 0):
            read_sim(args.report, speed, "read_%s" % ("fast" if speed else "safe"))
        return 0
    plot_butterfly(args.snm, args.snm_run or "snm bench, tt, nominal, from %s" % args.snm)
    for speed in (1, 0):
        plot_read(args.report, speed, "deck and netlist of the %s, rerun here with these lines saved" % name)
    plot_access(args.report, name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
