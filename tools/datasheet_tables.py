#!/usr/bin/env python3
"""The datasheet's tables in markdown, from a sign-off report (report.json and its spec/ folder).

Each figure carries the word that the report gives its netlist (values.csv: schematic,
extracted, model, configured); a figure read from a run's log takes the word of the report's
row on that same run. A figure that the report lacks is printed as absent, never estimated.
"""

import argparse
import csv
import datetime
import json
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_hot", "ff_hot", "sf_cold", "fs_hot"]
CONFIGS = ["signoff/tittle_ram.limits.toml", "signoff/tittle_ram.toml"]


class Report:
    def __init__(self, path):
        self.path = os.path.abspath(path)
        self.folder = os.path.dirname(self.path)
        self.json = json.load(open(self.path))
        self.values = {}
        with open(os.path.join(self.folder, "spec", "values.csv")) as f:
            for r in csv.DictReader(f):
                self.values[r["row"], r["where"]] = (float(r["value"]), r["netlist"])
        self.status = {i["name"]: i["status"] for i in self.json["checks"]["spec"]["items"]}
        # row -> bench, from the project's configuration
        self.bench = {}
        for cfg in CONFIGS:
            with open(os.path.join(ROOT, cfg), "rb") as f:
                for spec in tomllib.load(f).get("spec", []):
                    self.bench[spec["name"]] = spec["figure"].split(".")[0]

    def name(self):
        r = subprocess.run(["git", "-C", self.folder, "log", "-1", "--format=%h"], capture_output=True, text=True)
        day = datetime.datetime.utcfromtimestamp(os.path.getmtime(self.path)).strftime("%Y-%m-%d")
        return "%s (commit %s, %s, verdict %s)" % (self.path, r.stdout.strip() or "unknown", day,
                                                    self.json.get("verdict"))

    def row(self, row, where):
        """(value, word) of a row at a place, or None."""
        return self.values.get((row, where))

    def logged(self, bench, run, name):
        """(value, word) of 'name = number' in a run's log; the word of a row on that run."""
        path = os.path.join(self.folder, "spec", bench, run, "run.log")
        try:
            found = re.findall(r"^%s\s*=\s*(\S+)" % re.escape(name), open(path, errors="replace").read(), re.M)
        except OSError:
            return None
        if not found:
            return None
        words = {w for (row, where), (_, w) in self.values.items()
                 if self.bench.get(row) == bench and re.sub(r"[ =]", "_", where) == run}
        return float(found[-1]), "/".join(sorted(words)) or "no row on this run"


def cell(v, digits=2):
    return "%.*f" % (digits, v[0]) if v else "absent"


def words(*vs):
    found = sorted({v[1] for v in vs if v})
    return ", ".join(found) if found else "-"


def table(head, rows):
    print("| " + " | ".join(head) + " |")
    print("|" + "---|" * len(head))
    for r in rows:
        print("| " + " | ".join(r) + " |")
    print()


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("report", nargs="?", default="build/signoff/tittle_ram/report.json")
    args = ap.parse_args()
    rep = Report(os.path.join(ROOT, args.report) if not os.path.isabs(args.report) else args.report)
    print("Tables from the sign-off report %s.\n" % rep.name())

    print("### Read access, CLK to Q valid (ns), worst bit and read of read_timing\n")
    rows = []
    for c in CORNERS:
        f = rep.logged("read_timing", "%s_speed_1" % c, "t_access_ns")
        s = rep.logged("read_timing", "%s_speed_0" % c, "t_access_ns")
        rows.append([c, cell(f, 3), cell(s, 3), words(f, s)])
    table(["corner", "FAST", "SAFE", "netlist"], rows)
    a = rep.row("access_fast", "ss_hot speed=1")
    print("Row access_fast (at most 4.0 ns at ss_hot, FAST): %s ns, %s, %s.\n"
          % (cell(a, 3), words(a), rep.status.get("access_fast", "absent")))

    print("### Data-line differential at SAE 50 % (mV), least of the reads, signed toward the data\n")
    rows = []
    for c in CORNERS:
        f = rep.row("dv_sae_fast", "%s speed=1" % c)
        s = rep.row("dv_sae_safe", "%s speed=0" % c)
        rows.append([c, cell(f, 0), cell(s, 0), words(f, s)])
    table(["corner", "FAST (at least 100)", "SAFE (at least 150)", "netlist"], rows)

    print("### Read SNM and write margin (mV), mismatch samples\n")
    rows = []
    for c in CORNERS:
        got = []
        for row in ("read_snm", "write_margin"):
            m = next((v for (r, w), v in rep.values.items() if r == row + "_mean" and w.startswith(c + ", ")), None)
            s = next((v for (r, w), v in rep.values.items() if r == row + "_sigma" and w.startswith(c + ", ")), None)
            got += [m, s]
        n = next((w.split(" of ")[1].split()[0] for (r, w) in rep.values if r == "read_snm_mean" and w.startswith(c + ", ")), "-")
        rows.append([c, n] + [cell(v, 1) for v in got[:2]]
                    + ["%.1f" % (got[0][0] - 4 * got[1][0]) if got[0] and got[1] else "absent"]
                    + [cell(v, 1) for v in got[2:]]
                    + ["%.1f" % (got[2][0] - 4 * got[3][0]) if got[2] and got[3] else "absent", words(*got)])
    table(["corner", "samples", "SNM mean", "SNM sigma", "SNM mean - 4 sigma (at least 60)",
           "WM mean", "WM sigma", "WM mean - 4 sigma (at least 100)", "netlist"], rows)

    print("### SA input offset on its data-line load (mV), mismatch samples\n")
    rows = []
    for c in CORNERS:
        m = next((v for (r, w), v in rep.values.items() if r == "sa_offset_mean" and w.startswith(c + ", ")), None)
        s = next((v for (r, w), v in rep.values.items() if r == "sa_offset" and w.startswith(c + ", ")), None)
        n = next((w.split(" of ")[1].split()[0] for (r, w) in rep.values if r == "sa_offset" and w.startswith(c + ", ")), None)
        if m or s:
            rows.append([c, n or "-", cell(m), cell(s),
                         "%.1f" % (abs(m[0]) + 4 * s[0]) if m and s else "absent", words(m, s)])
    table(["corner", "samples", "mean", "sigma", "abs(mean) + 4 sigma (at most 50)", "netlist"], rows)

    print("### Standby (SLEEP set)\n")
    rows = []
    for c in ("ff_hot", "tt"):
        stop = rep.logged("standby", c, "i_leak_ua")
        run = rep.logged("standby", c, "i_leak_clk_ua")
        pin = rep.logged("standby", c, "i_ibias_sleep_na")
        rows.append([c, cell(stop, 3), cell(run, 3), cell(pin, 3), words(stop, run, pin)])
    table(["corner", "CLK stopped (uA, at most 15 at ff_hot)", "CLK running (uA)", "IBIAS pin (nA)", "netlist"],
          rows)

    print("### Read energy, FAST, tt (pJ a read)\n")
    rows = []
    parts = ["e_read_pj", "e_ctrl_pj", "e_timer_pj", "e_decoder_pj", "e_columns_pj", "e_q_pj", "e_array_pj"]
    got = [rep.logged("read_energy", "tt_speed_1", p) for p in parts]
    rows.append(["tt"] + [cell(v, 3) for v in got] + [words(*got)])
    table(["corner", "all (at most 5)", "control", "timer", "decoder", "columns", "Q drivers", "array",
           "netlist"], rows)

    print("### Wake from SLEEP (100 ns), bit errors of the reads after it\n")
    rows = []
    for c in CORNERS:
        e = rep.row("wake", c)
        t = rep.logged("wake", c, "t_wake_ns")
        if e or t:
            rows.append([c, cell(e, 0), cell(t, 1), words(e, t)])
    table(["corner", "bit errors (at most 0)", "SLEEP falling to the access edge (ns)", "netlist"], rows)

    print("### Area\n")
    a = next((v for (r, w), v in rep.values.items() if r == "slice_area"), None)
    table(["figure", "value", "netlist"], [["drawn column slice (um2), bounding box", cell(a, 1), words(a)]])
    return 0


if __name__ == "__main__":
    sys.exit(main())
