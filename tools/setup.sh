#!/usr/bin/env bash
# Installs what the make targets use on a fresh machine of this kind, and fails loudly when a
# tool that the project cannot install itself (the simulators, the kit, the flow, signoff) is missing.
set -euo pipefail
missing=()
for tool in signoff ngspice magic netgen klayout yosys iverilog vvp openroad sta; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || missing+=("sky130A under PDK_ROOT")
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || missing+=("OpenROAD-flow-scripts under FLOW_HOME")
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: missing on this machine: ${missing[*]}" >&2
    exit 1
fi
# Python packages of the measurement code and its tests
python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install --quiet numpy pytest
# klayout.db for the layout script: the machine's Python with KLayout, else the PyPI package
kpy="${PYTHON_EXE:-python3}"
"$kpy" -c 'import klayout.db' 2>/dev/null || "$kpy" -m pip install --quiet klayout
