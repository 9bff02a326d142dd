#!/usr/bin/env python3
"""Markdown tables of the long runs: make array-extracted and make mc-long (doc/long_runs.md)."""

import argparse
import csv
import glob
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_hot", "ff_hot", "sf_cold", "fs_hot"]
CORNER_TEMP = {"tt": "25", "ss_hot": "125", "ff_hot": "125", "sf_cold": "-40", "fs_hot": "125"}
CORNER_VDD = {"tt": "1.8", "ss_hot": "1.62", "ff_hot": "1.98", "sf_cold": "1.62", "fs_hot": "1.62"}
# bench: (figure, its file in the run folder, signoff's rows on it)
MC_FIGURES = {
    "snm": ("read_snm_mv", "post.log", ("read_snm_mean", "read_snm_sigma")),
    "write_margin": ("write_margin_mv", "post.log", ("write_margin_mean", "write_margin_sigma")),
    "sa_offset": ("sa_offset_mv", "run.log", ("sa_offset_mean", "sa_offset")),
}
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|simulation\(s\) aborted|Timestep too small", re.M)


def figure(path, name):
    """The last value printed as 'name = number' in a log, or None."""
    try:
        text = open(path, errors="replace").read()
    except OSError:
        return None
    found = re.findall(r"^%s\s*=\s*(\S+)" % re.escape(name), text, re.M)
    try:
        return float(found[-1]) if found else None
    except ValueError:
        return None


def split_run(name):
    """A run folder's name (ss_hot_pattern_0.0_speed_1.0_temp_-40.0) as its corner and settings."""
    corner = next((c for c in sorted(CORNERS, key=len, reverse=True) if name.startswith(c)), name)
    words = name[len(corner):].strip("_").split("_")
    at = {}
    for key, value in zip(words[0::2], words[1::2]):
        at[key] = ("%g" % float(value)) if re.match(r"^-?[\d.]+$", value) else value
    return corner, at


def analysis_seconds(path):
    """ngspice's 'Total analysis time' of a run, or None."""
    try:
        found = re.findall(r"Total analysis time \(seconds\) = (\S+)", open(path, errors="replace").read())
    except OSError:
        return None
    return float(found[-1]) if found else None


def run_info(out):
    """commit, start, end, cores and rc from the .run file beside an out folder."""
    info = {}
    try:
        for word in open(out + ".run").read().split():
            if "=" in word:
                k, v = word.split("=", 1)
                info[k] = v
    except OSError:
        pass
    return info


def verdict(out):
    """signoff's rows for the group, in short: how many met and missed, or why there are none."""
    try:
        text = open(out + ".log", errors="replace").read()
    except OSError:
        return "no log"
    met = len(re.findall(r"^row \S+, met", text, re.M))
    missed = re.findall(r"^row (\S+), missed", text, re.M)
    if not met and not missed:
        return "no rows printed (stopped or running)"
    return "%d met, %d missed%s" % (met, len(missed), (": " + ", ".join(missed)) if missed else "")


def values(out):
    """spec/values.csv of an out folder as {(row, where): (value, netlist)}."""
    rows = {}
    path = os.path.join(out, "spec", "values.csv")
    if os.path.exists(path):
        with open(path) as f:
            for r in csv.DictReader(f):
                rows[r["row"], r["where"]] = (r["value"], r["netlist"])
    return rows


def mean_sigma(xs):
    n = len(xs)
    mean = sum(xs) / n
    sigma = math.sqrt(sum((x - mean) ** 2 for x in xs) / (n - 1)) if n > 1 else float("nan")
    return mean, sigma


def runs_table(outs):
    print("| out folder | commit | start (UTC) | end (UTC) | cores | exit | signoff's rows |")
    print("|---|---|---|---|---|---|---|")
    for out in outs:
        i = run_info(out)
        print("| %s | %s | %s | %s | %s | %s | %s |" % (
            os.path.relpath(out, ROOT), i.get("commit", "?"), i.get("start", "?").replace("T", " ").rstrip("Z"),
            i.get("end", "not ended").replace("T", " ").rstrip("Z"), i.get("cores", "?"), i.get("rc", "?"),
            verdict(out)))
    print()


def groups(folder, target):
    """The target's out folders (one a group, each with its .run file), after their heading and
    their table of runs."""
    outs = sorted(p[:-4] for p in glob.glob(os.path.join(folder, "*.run")))
    print("### make %s (%d groups)\n" % (target, len(outs)))
    if not outs:
        print("No group has run.\n")
    else:
        runs_table(outs)
    return outs


def array_table(folder):
    outs = groups(folder, "array-extracted")
    if not outs:
        return
    print("| group | corner | temp (C) | vdd = vdda (V) | setting | pattern | bit errors | analysis (min) | netlist |")
    print("|---|---|---|---|---|---|---|---|---|")
    total = errors = missing = 0
    for out in outs:
        vals = values(out)
        ended = "end" in run_info(out)
        runs = sorted(glob.glob(os.path.join(out, "spec", "array_rw", "*")))
        if not runs:
            print("| %s | | | | | | **no run folder** | | |" % os.path.basename(out))
            missing += 1
            continue
        netlist = sorted({v[1] for (row, where), v in vals.items() if row in ("bit_errors", "array_tt",
                          "address_pattern", "bit_errors_1v45")}) or ["-"]
        for run in runs:
            corner, at = split_run(os.path.basename(run))
            bits = figure(os.path.join(run, "run.log"), "bit_errors")
            secs = analysis_seconds(os.path.join(run, "run.log"))
            total += 1
            if bits is None:
                missing += 1
                shown = "**no result**" if secs else \
                    ("**no result: stopped**" if ended else "no result yet: running or queued")
            else:
                errors += bits > 0
                shown = "**%d**" % bits if bits > 0 else "%d" % bits
            speed = at.get("speed")
            print("| %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
                os.path.basename(out), corner, at.get("temp", CORNER_TEMP.get(corner, "?")),
                at.get("vdd", CORNER_VDD.get(corner, "?")),
                {"0": "SAFE", "1": "FAST"}.get(speed, "?"), at.get("pattern", "?"), shown,
                "%.1f" % (secs / 60) if secs else "-", ", ".join(netlist)))
    print("\n%d runs: %d with bit errors, %d without a result.\n" % (total, errors, missing))


def mc_table(folder):
    outs = groups(folder, "mc-long")
    if not outs:
        return
    print("| group | bench | figure | corner | samples | failed | mean | sigma | mean - 4 sigma "
          "| abs(mean) + 4 sigma | least | greatest | signoff's mean / sigma | netlist |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for out in outs:
        vals = values(out)
        for bench, (name, log, (row_mean, row_sigma)) in MC_FIGURES.items():
            for corner in CORNERS:
                runs = glob.glob(os.path.join(out, "spec", bench, "%s_sample_*" % corner))
                if not runs:
                    continue
                xs, failed = [], 0
                for run in runs:
                    v = figure(os.path.join(run, log), name)
                    broken = FAILED.search(open(os.path.join(run, "run.log"), errors="replace").read()) \
                        if os.path.exists(os.path.join(run, "run.log")) else True
                    if v is None or broken:
                        failed += 1
                    else:
                        xs.append(v)
                if not xs:
                    print("| %s | %s | %s | %s | 0 | %d | | | | | | | | |" % (
                        os.path.basename(out), bench, name, corner, failed))
                    continue
                mean, sigma = mean_sigma(xs)
                so = [vals.get((row, "%s, %s of %d samples" % (corner, stat, len(runs))), ("-", ""))
                      for row, stat in ((row_mean, "mean"), (row_sigma, "sigma"))]
                so_text = " / ".join("%.2f" % float(v[0]) if v[0] != "-" else "-" for v in so)
                print("| %s | %s | %s | %s | %d | %d | %.2f | %.2f | %.2f | %s | %.2f | %.2f | %s | %s |" % (
                    os.path.basename(out), bench, name, corner, len(xs), failed, mean, sigma, mean - 4 * sigma,
                    "%.2f" % (abs(mean) + 4 * sigma) if bench == "sa_offset" else "",
                    min(xs), max(xs), so_text, so[0][1] or "-"))
    print()


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--array", default=os.path.join(ROOT, "build", "array_extracted"))
    ap.add_argument("--mc", default=os.path.join(ROOT, "build", "mc_long"))
    args = ap.parse_args()
    array_table(args.array)
    mc_table(args.mc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
