#!/usr/bin/env bash
# Each block's shortest bench at the crossings of the ranges that no corner covers (outside CI):
# `make crossings`, or `tools/crossings.sh BENCH ...` for some. Writes build/crossings/NAME.log
# and prints one line per row: crossing, bench, the row's verdict as signoff gives it.
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"

# name | corner | --at settings
crossings=(
  "ss_m40_1v62|ss_hot|--at temp=-40"
  "ff_m40_1v98|ff_hot|--at temp=-40"
  "ff_125_1v62|ff_hot|--at vdd=1.62 --at vdda=1.62"
  "ss_0_1v45_safe|ss_hot|--at vdd=1.45 --at vdda=1.45 --at temp=0 --at speed=0"
  "ss_70_1v45_safe|ss_hot|--at vdd=1.45 --at vdda=1.45 --at temp=70 --at speed=0"
)
# config | bench (block benches, the cell's nominal sample, the drawn slice)
benches=(
  "signoff/tittle_ram.toml|rowdec"
  "signoff/tittle_ram.toml|sa_dout"
  "signoff/tittle_ram.toml|ctrl_timer"
  "signoff/tittle_ram.toml|snm"
  "signoff/tittle_ram.toml|write_margin"
  "signoff/colslice.toml|colslice"
)

status=0
for b in "${benches[@]}"; do
  IFS='|' read -r cfg bench <<<"$b"
  if [ $# -gt 0 ] && [[ " $* " != *" $bench "* ]]; then continue; fi
  for c in "${crossings[@]}"; do
    IFS='|' read -r name corner at <<<"$c"
    log="$out/${bench}_${name}.log"
    # only the settings that the deck uses (signoff refuses the others)
    deck=$(ls "benches/$bench.sp" "benches/blocks/$bench.sp" 2>/dev/null | head -n 1)
    args=()
    for a in $at; do
      [ "$a" = "--at" ] && continue
      case "${a%%=*}" in
        vdda|speed) grep -q "{${a%%=*}" "$deck" || continue ;;
      esac
      args+=(--at "$a")
    done
    signoff sim "$cfg" "$bench" --corner "$corner" "${args[@]}" --samples 0 >"$log" 2>&1 || status=1
    # its rows, or its figures where every row needs mismatch samples
    if ! grep -E '^row ' "$log" | sed "s/^/$name $bench: /"; then
      grep -E "^$bench " "$log" | head -n 1 | sed "s/^/$name /" | grep . || { echo "$name $bench: nothing printed"; status=1; }
    fi
  done
done
exit $status
