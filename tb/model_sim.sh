#!/bin/bash
# model_sim: tb_model on the timed model at every corner; prints the sum as failures = N
set -u
cd "$(dirname "$0")/.."
run=${SIGNOFF_DIR:-build/model_sim}
mkdir -p "$run"
total=0
for c in tt ss_hot ff_hot sf_cold fs_hot; do
    if ! iverilog -g2012 -Wall -I model -DCORNER="\"$c\"" -o "$run/tb_model_$c.vvp" \
            tb/tb_model.sv model/tittle_ram.sv > "$run/compile_$c.log" 2>&1; then
        cat "$run/compile_$c.log" >&2
        echo "model_sim: compile failed at $c" >&2
        exit 1
    fi
    if ! vvp -n "$run/tb_model_$c.vvp" > "$run/tb_model_$c.log" 2>&1; then
        cat "$run/tb_model_$c.log" >&2
        echo "model_sim: vvp failed at $c" >&2
        exit 1
    fi
    n=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$run/tb_model_$c.log")
    if [ "$(printf '%s\n' "$n" | grep -c .)" != 1 ]; then
        cat "$run/tb_model_$c.log" >&2
        echo "model_sim: $c printed no single failures line" >&2
        exit 1
    fi
    grep '^miss' "$run/tb_model_$c.log" >&2
    echo "$c: $n misses"
    total=$((total + n))
done
echo "failures = $total"
