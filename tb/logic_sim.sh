#!/bin/bash
# one Icarus bench on the timed model at every corner; prints the sum as failures = N
# usage: tb/logic_sim.sh [--flags-expected] BENCH [RTL ...]   (tb/BENCH.sv); the model's own
# flags (setup, hold, SPEED in an access) count as failures unless the bench provokes them
set -u
cd "$(dirname "$0")/.."
count_flags=1
[ "${1:-}" = "--flags-expected" ] && { count_flags=0; shift; }
bench=$1; shift
run=${SIGNOFF_DIR:-build/$bench}
mkdir -p "$run"
total=0
for c in tt ss_hot ff_hot sf_cold fs_hot; do
    if ! iverilog -g2012 -Wall -I model -DCORNER="\"$c\"" -o "$run/${bench}_$c.vvp" \
            "tb/$bench.sv" model/tittle_ram.sv "$@" > "$run/compile_$c.log" 2>&1; then
        cat "$run/compile_$c.log" >&2
        echo "$bench: compile failed at $c" >&2
        exit 1
    fi
    log="$run/${bench}_$c.log"
    if ! vvp -n "$run/${bench}_$c.vvp" > "$log" 2>&1; then
        cat "$log" >&2
        echo "$bench: vvp failed at $c" >&2
        exit 1
    fi
    n=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
    if [ "$(printf '%s\n' "$n" | grep -c .)" != 1 ]; then
        cat "$log" >&2
        echo "$bench: $c printed no single failures line" >&2
        exit 1
    fi
    v=0
    [ $count_flags = 1 ] && v=$(grep -c 'tittle_ram:' "$log")
    # misses go to stderr: their words are not figures
    grep -E 'miss|tittle_ram:' "$log" | head -20 >&2
    echo "$c: $n misses in the bench, $v flags of the model counted"
    total=$((total + n + v))
done
echo "failures = $total"
