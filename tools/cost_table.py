#!/usr/bin/env python3
"""Core-minutes and peak memory of each bench of a whole sign-off, from its run folders.

    python3 tools/cost_table.py [build/signoff/tittle_ram]

A run's time is its log's last write less its deck's; its peak memory is the "Maximum ngspice
program size" that rusage prints (the macro decks end with it; other decks show "-"). Prints a
Markdown table, most core-minutes first.
"""
import glob
import os
import re
import sys

top = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tittle_ram"
cost = {}
for log in glob.glob(os.path.join(top, "**", "run.log"), recursive=True):
    run = os.path.dirname(log)
    deck = os.path.join(run, "run.sp")
    if not os.path.exists(deck):
        continue
    bench = os.path.basename(os.path.dirname(run))
    secs = os.path.getmtime(log) - os.path.getmtime(deck)
    with open(log, errors="replace") as f:
        m = re.findall(r"Maximum ngspice program size =\s*([\d.]+) MB", f.read())
    c = cost.setdefault(bench, [0, 0.0, 0.0, 0.0])
    c[0] += 1
    c[1] += secs / 60
    c[2] = max(c[2], secs / 60)
    if m:
        c[3] = max(c[3], float(m[-1]) / 1024)
if not cost:
    sys.exit(f"no run folders under {top}")
print("| bench | runs | core-minutes | longest run, min | peak memory, GB |")
print("|---|---|---|---|---|")
for bench, (n, total, longest, mem) in sorted(cost.items(), key=lambda kv: -kv[1][1]):
    print(f"| {bench} | {n} | {total:.0f} | {longest:.1f} | {f'{mem:.2f}' if mem else '-'} |")
print(f"| all | {sum(c[0] for c in cost.values())} | {sum(c[1] for c in cost.values()):.0f} | | |")
