#!/bin/bash
# bist_sim: tb_march on the timed model at every corner; prints the sum as failures = N
set -u
cd "$(dirname "$0")/.."
run=${SIGNOFF_DIR:-build/bist_sim}
mkdir -p "$run"
total=0
for c in tt ss_hot ff_hot sf_cold fs_hot; do
    vvp_file="$run/tb_march_$c.vvp"
    log="$run/tb_march_$c.log"
    if ! iverilog -g2012 -Wall -I model -DCORNER="\"$c\"" -o "$vvp_file" \
            tb/tb_march.sv model/tittle_ram.sv rtl/march_cm.sv > "$run/compile_$c.log" 2>&1; then
        cat "$run/compile_$c.log" >&2
        echo "bist_sim: compile failed at $c" >&2
        exit 1
    fi
    if ! vvp -n "$vvp_file" > "$log" 2>&1; then
        cat "$log" >&2
        echo "bist_sim: vvp failed at $c" >&2
        exit 1
    fi
    n=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
    if [ "$(printf '%s\n' "$n" | grep -c .)" != 1 ]; then
        cat "$log" >&2
        echo "bist_sim: $c printed no single failures line" >&2
        exit 1
    fi
    # the model's own flags (setup, hold, SPEED during an access) are misses too
    v=$(grep -c 'tittle_ram:' "$log")
    # misses go to stderr: their words are not figures
    grep -E 'miss|tittle_ram:' "$log" | head -20 >&2
    echo "$c: $n misses in the bench, $v flags of the model"
    total=$((total + n + v))
done
echo "failures = $total"
