#!/usr/bin/env bash
# Logic bench and reset test

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/logic"
status=0

# Compile and run one testbench, keeping its log. Its figure lines are held back
# and printed only once the run is known to be whole.
run_bench() {
    local top=$1 finished=$2
    shift 2
    echo "compiling $top"
    if ! iverilog -g2012 -o "$out/$top.vvp" "$root/tb/$top.sv" "$root/rtl/trim_ctrl.sv" 2> "$out/$top.compile.log"; then
        cat "$out/$top.compile.log" >&2
        echo "error: $top does not compile" >&2
        return 1
    fi
    echo "running $top"
    vvp -n "$out/$top.vvp" "$@" 2>&1 | tee "$out/$top.log" | sed -E '/^(failures|reset_unknowns) = /d'
    if [ "${PIPESTATUS[0]}" -ne 0 ]; then
        echo "error: $top stopped with an error" >&2
        return 1
    fi
    if ! grep -qx "$finished" "$out/$top.log"; then
        echo "error: $top did not finish" >&2
        return 1
    fi
}

# Print a figure that a log gives exactly once
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log")
    if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
        echo "error: $log does not give $name exactly once" >&2
        return 1
    fi
    echo "$lines"
}

rm -rf "$out"
mkdir -p "$out"
cd "$out" || exit 1

# Run both benches, then print the figures of those that ran whole
bench_ok=0
reset_ok=0
run_bench trim_tb "logic bench finished" "+misses=$root/tb/misses" && bench_ok=1
run_bench reset_tb "reset test finished" && reset_ok=1

if [ $bench_ok -eq 1 ]; then figure failures trim_tb.log || status=1; else status=1; fi
if [ $reset_ok -eq 1 ]; then figure reset_unknowns reset_tb.log || status=1; else status=1; fi
exit $status
