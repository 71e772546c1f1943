#!/usr/bin/env bash
# Logic bench and reset test

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
design=${1:-trim_ctrl}
status=0

# Pick the design's benches, run folder and figure names
case $design in
    trim_ctrl)
        out="$root/build/logic"
        bench=trim_tb
        bench_finished="logic bench finished"
        reset=reset_tb
        reset_finished="reset test finished"
        misses="$root/tb/misses"
        prefix="" ;;
    sampler_ctrl)
        out="$root/build/logic_sampler_ctrl"
        bench=sampler_tb
        bench_finished="sampler bench finished"
        reset=sampler_reset_tb
        reset_finished="sampler reset test finished"
        misses="$root/tb/sampler_misses"
        prefix="sampler_" ;;
    *)
        echo "error: no logic bench for $design" >&2
        exit 1 ;;
esac

# Compile and run one testbench, keeping its log. Its figure lines are held back
# and printed only once the run is known to be whole.
run_bench() {
    local top=$1 finished=$2
    shift 2
    echo "compiling $top"
    if ! iverilog -g2012 -I "$root/tb" -o "$out/$top.vvp" "$root/tb/$top.sv" "$root/rtl/$design.sv" 2> "$out/$top.compile.log"; then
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

# Print a figure that a log gives exactly once, under the design's prefix
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log")
    if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
        echo "error: $log does not give $name exactly once" >&2
        return 1
    fi
    echo "$prefix$lines"
}

rm -rf "$out"
mkdir -p "$out"
cd "$out" || exit 1

# Run both benches, then print the figures of those that ran whole
bench_ok=0
reset_ok=0
run_bench $bench "$bench_finished" "+misses=$misses" && bench_ok=1
run_bench $reset "$reset_finished" && reset_ok=1

if [ $bench_ok -eq 1 ]; then figure failures $bench.log || status=1; else status=1; fi
if [ $reset_ok -eq 1 ]; then figure reset_unknowns $reset.log || status=1; else status=1; fi
exit $status
