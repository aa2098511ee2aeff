#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# RUN ONE BENCH
run_bench() {
    local bench=$1
    iverilog -g2012 -o "$work/$bench.vvp" "$root/rtl/bitco_ctrl.sv" "$root/rtl/bitco_clock_gate.sv" "$root/tb/$bench.sv" || return 1
    vvp -n "$work/$bench.vvp" > "$work/$bench.log" || return 1
    grep -v 'finish called' "$work/$bench.log"
}

result() {
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$work/$2.log" | tail -n 1
}

run_bench bitco_ctrl_tb || { echo "bitco_ctrl_tb did not run" >&2; exit 1; }
run_bench reset_tb || { echo "reset_tb did not run" >&2; exit 1; }

failures=$(result failures bitco_ctrl_tb)
unknowns=$(result reset_unknowns reset_tb)
if [ -z "$failures" ] || [ -z "$unknowns" ]; then
    echo "a bench ended without its result" >&2
    exit 1
fi

# RESULTS
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
[ "$failures" -eq 0 ] && [ "$unknowns" -eq 0 ]
