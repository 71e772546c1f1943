#!/usr/bin/env bash
# Stock OpenROAD flow for one logic block

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
design=${1:-trim_ctrl}

# Pick the design's configuration, constraints and run folder
if [[ $design == trim_ctrl ]]; then
  folder=build/flow
  config=$root/flow/config.mk
  sdc=$root/flow/constraint.sdc
else
  folder=build/flow_$design
  config=$root/flow/$design.mk
  sdc=$root/flow/$design.sdc
fi
for file in "$config" "$sdc"; do
  [[ -f $file ]] || { echo "flow: no ${file#"$root"/} for $design" >&2; exit 1; }
done

work=$root/$folder
results=$work/results/sky130hd/$design/base
reports=$work/reports/sky130hd/$design/base
logs=$work/logs/sky130hd/$design/base
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Check a figure and print it
figure() {
  local name=$1 value=$2
  if ! [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]]; then
    echo "flow: $name can't be read (got '$value')" >&2
    exit 1
  fi
  echo "$name = $value"
}

# Run the flow from a clean folder
rm -rf "$work"
mkdir -p "$work"
echo "flow: running OpenROAD-flow-scripts into $folder (log in $folder/flow.log)"
start=$SECONDS
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 \
    OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" \
    YOSYS_EXE="$(command -v yosys)" finish) > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the flow failed" >&2
  exit 1
fi
echo "flow: finished in $((SECONDS - start)) s"

for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || { echo "flow: $file is missing" >&2; exit 1; }
done

# Report the size of the routed block
python3 - "$logs/6_report.json" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
cells = metrics["finish__design__instance__count__stdcell"]
taps = metrics["finish__design__instance__count__class:tap_cell"]
area = metrics["finish__design__instance__area__stdcell"]
print(f"flow: {cells} cells ({taps} of them tap cells), {area:.0f} um2 of cell area")
PYTHON

# Count routing and antenna violations after detailed routing
drc_report=$reports/5_route_drc.rpt
[[ -f $drc_report ]] || { echo "flow: 5_route_drc.rpt is missing" >&2; exit 1; }
listed=$(grep -c '^violation type' "$drc_report" || true)
violations=$(python3 - "$logs/5_2_route.json" "$listed" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
drc = metrics["detailedroute__route__drc_errors"]
antenna = metrics["detailedroute__antenna__violating__nets"]
if drc != int(sys.argv[2]):
    sys.exit(f"flow: the router counts {drc} violations and its report lists {sys.argv[2]}")
print(drc + antenna)
PYTHON
) || { echo "flow: routing violations can't be read" >&2; exit 1; }

# Time the routed design at both corners
echo "flow: timing 6_final.odb at the slow and fast corners"
RESULTS_DIR=$results TIMING_SDC=$sdc \
  SLOW_LIB=$library/sky130_fd_sc_hd__ss_100C_1v60.lib \
  FAST_LIB=$library/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  TIMING_REPORT=$work/slack.txt \
  openroad -no_init -threads 2 -exit "$root/flow/timing.tcl" > "$work/timing.log" 2>&1 \
  || { tail -n 20 "$work/timing.log" >&2; echo "flow: timing failed" >&2; exit 1; }
# Fail on any warning, because an unmatched name or an unconstrained path leaves the slack incomplete
if grep -i '^warning\|^\[warning' "$work/timing.log" >&2; then
  echo "flow: timing gave warnings (see $folder/timing.log)" >&2
  exit 1
fi
grep '_slack_' "$work/slack.txt"

# Take the worst of both corners
worst() {
  awk -v check="$1" '$1 ~ "^" check "_slack_" && NF == 3 { n++; if (n == 1 || $3 < w) w = $3 }
    END { if (n == 2) print w }' "$work/slack.txt"
}

figure route_violations "$violations"
figure setup_slack_ns "$(worst setup)"
figure hold_slack_ns "$(worst hold)"
