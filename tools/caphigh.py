#!/usr/bin/env python3
"""The slice's extraction with its wiring capacitors scaled to a capacitance corner, and a
configuration that simulates it in place of signoff's own extraction (make caphigh)."""

import argparse
import re
import sys

# Magic's C-only extraction: every capacitor is wiring (junctions stay on the devices)
CAP = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")
SLICE_LAYOUT = 'layout = "build/gds/tr_colslice.gds"'


def scale_netlist(src, dst, factor):
    out, n = [], 0
    for line in open(src):
        if line[:1] in "Cc":
            m = CAP.match(line)
            if not m:
                sys.exit(f"caphigh: unread capacitor line in {src}: {line.strip()}")
            name, a, b, c = m.groups()
            line = f"{name} {a} {b} {float(c) * factor:.6g}\n"
            n += 1
        out.append(line)
    if n == 0:
        sys.exit(f"caphigh: no capacitor in {src}")
    with open(dst, "w") as f:
        f.write(f"* wiring capacitance x {factor} ({n} capacitors) from {src}\n")
        f.writelines(out)
    return n


def config(src, dst, netlist):
    text = open(src).read()
    if text.count(SLICE_LAYOUT) != 1:
        sys.exit(f"caphigh: {src} has no single '{SLICE_LAYOUT}' line")
    open(dst, "w").write(text.replace(SLICE_LAYOUT, f'netlist = "{netlist}"'))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--factor", type=float, required=True)
    ap.add_argument("--config", default="signoff/tittle_ram.toml")
    ap.add_argument("extracted")
    ap.add_argument("netlist")
    ap.add_argument("out_config")
    a = ap.parse_args()
    n = scale_netlist(a.extracted, a.netlist, a.factor)
    config(a.config, a.out_config, a.netlist)
    print(f"caphigh: {n} capacitors x {a.factor} in {a.netlist}; {a.out_config}")


if __name__ == "__main__":
    main()
