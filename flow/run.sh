#!/usr/bin/env bash
# bist_flow: the March C- engine through ORFS on sky130hd, then timed one corner at a time
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
run=$(mkdir -p "$run" && cd "$run" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
sdc=$root/flow/march_cm.sdc

[[ -f ${MARCH_RTL:=$root/rtl/march_cm.sv} ]] || { echo "no engine RTL: $MARCH_RTL" >&2; exit 1; }
export MARCH_RTL

# clean state, empty HOME
rm -rf "$run/orfs" "$run/home" "$run/sta"
mkdir -p "$run/orfs" "$run/home" "$run/sta"
export HOME=$run/home

if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs" \
        >"$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log"
    echo "flow failed (log: $run/flow.log)" >&2
    exit 1
fi
# KLayout's BEOL and grid deck on the final GDS (seconds here)
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs" drc \
        >"$run/drc.log" 2>&1; then
    tail -n 30 "$run/drc.log"
    echo "KLayout DRC failed (log: $run/drc.log)" >&2
    exit 1
fi

res=$run/orfs/results/sky130hd/march_cm/base
rep=$run/orfs/reports/sky130hd/march_cm/base
logs=$run/orfs/logs/sky130hd/march_cm/base

# worst slack of one check at one corner: LIBERTY_CORNER max|min
worst() {
    local log=$run/sta/$1_$2.log
    LIB=${lib}__$1.lib NETLIST=$res/6_final.v SPEF=$res/6_final.spef SDC=$sdc CHECK=$2 \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" >"$log" 2>&1 || return 0
    grep '^untimed:' "$log" | sed "s/^/$1 $2 /" >&2 || true
    awk '/^worst_slack = /{w = $3} /^macro_pin_slack = /{p = $3} /^untimed_ports = /{u = $3}
         END {print w, p, u}' "$log"
}
# the lesser of two numbers, or nothing if either is missing
least() { [[ -n $1 && -n $2 ]] && awk -v a="$1" -v b="$2" 'BEGIN {print (a < b) ? a : b}'; true; }
# the greatest of counts, or nothing if one is missing
most() {
    local m=0 v
    for v; do [[ $v =~ ^[0-9]+$ ]] || return 0; m=$((v > m ? v : m)); done
    echo "$m"
}

# setup at both ends of the range on the slow Liberty, hold on the fast; the kit's hot Liberty
# stops at 100 C (the range goes to 125 C)
read -r s_cold p_cold u1 < <(worst ss_n40C_1v60 max) || true
read -r s_hot p_hot u2 < <(worst ss_100C_1v60 max) || true
read -r h_cold q_cold u3 < <(worst ff_n40C_1v95 min) || true
read -r h_hot q_hot u4 < <(worst ff_100C_1v95 min) || true
setup=$(least "$s_cold" "$s_hot"); pin_setup=$(least "$p_cold" "$p_hot")
hold=$(least "$h_cold" "$h_hot"); pin_hold=$(least "$q_cold" "$q_hot")
untimed=$(most "$u1" "$u2" "$u3" "$u4")

# the detailed router's count after its last iteration, and KLayout's
drc_route=$(python3 -c 'import json,sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json" 2>/dev/null || true)
drc_klayout=$(grep -c '<item>' "$rep/6_drc.lyrdb" 2>/dev/null || true)
drc=
[[ $drc_route =~ ^[0-9]+$ && $drc_klayout =~ ^[0-9]+$ ]] && drc=$((drc_route + drc_klayout))

# leakage at tt, W to uA
ODB=$res/6_final.odb LIB=${lib}__tt_025C_1v80.lib SPEF=$res/6_final.spef SDC=$sdc \
    openroad -no_init -no_splash -exit "$root/flow/power.tcl" >"$run/sta/tt_power.log" 2>&1 || true
leak=$(awk '$1 == "Total" && NF >= 5 {printf "%.6f", $4 * 1e6 / 1.8; exit}' "$run/sta/tt_power.log")

echo "setup_slack_ns = ${setup:-missing}"
echo "hold_slack_ns = ${hold:-missing}"
echo "pin_setup_slack_ns = ${pin_setup:-missing}"
echo "pin_hold_slack_ns = ${pin_hold:-missing}"
echo "untimed_ports = ${untimed:-missing}"
echo "drc_router = ${drc_route:-missing}"
echo "drc_klayout = ${drc_klayout:-missing}"
echo "drc_violations = ${drc:-missing}"
echo "leakage_ua = ${leak:-missing}"
for v in "$setup" "$hold" "$pin_setup" "$pin_hold" "$untimed" "$drc" "$leak"; do
    [[ $v =~ ^-?[0-9.eE+-]+$ ]] || { echo "a figure is missing" >&2; exit 1; }
done
