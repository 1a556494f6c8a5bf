#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

fail() { echo "flow: $*" >&2; exit 1; }  # a flow that fails or a figure not found: non-zero exit
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow in FLOW_HOME ($FLOW_HOME)"

rm -rf "$work"
mkdir -p "$work/home"
# Nothing from the caller's HOME; Yosys's abc can hang under a long TMPDIR.
export HOME=$work/home TMPDIR=/tmp

# The sequencer (rtl/sequencer.sv) through the kit's stock flow with flow/config.mk, in build/flow.
flow=(make -f "$FLOW_HOME/Makefile" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
start=$(date +%s)
"${flow[@]}" > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; fail "the stock flow failed, see $work/flow.log"; }
echo "flow: $(( $(date +%s) - start )) s from RTL to the final layout" >&2

results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow left no $file"
done

# Violations left after detailed routing, as the router's own metrics give them.
route_violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' "$logs/5_2_route.json") ||
  fail "no detailedroute__route__drc_errors in $logs/5_2_route.json"

# Each Liberty corner timed alone on the final layout (flow/slack.tcl): the worst of setup and hold.
libs() { "${flow[@]}" "print-$1" | sed -n "s/^$1: //p"; }
export RESULTS_DIR=$results SEQUENCER_SDC=$root/flow/constraint.sdc
for corner in slow fast; do
  SLACK_LIBS=$(libs "${corner^^}_LIB_FILES")
  [ -n "$SLACK_LIBS" ] || fail "the flow names no ${corner^^}_LIB_FILES"
  export SLACK_LIBS SLACK_REPORT=$work/slack_$corner.txt
  openroad -no_init -no_splash -threads 2 -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 ||
    fail "timing at the $corner corner failed, see $work/slack_$corner.log"
  setup=$(sed -n 's/^worst_setup_ns = //p' "$SLACK_REPORT")
  hold=$(sed -n 's/^worst_hold_ns = //p' "$SLACK_REPORT")
  [ -n "$setup" ] && [ -n "$hold" ] || fail "no setup or hold slack in $SLACK_REPORT"
  declare "slack_$corner=$(python3 -c 'import sys; print(min(float(sys.argv[1]), float(sys.argv[2])))' "$setup" "$hold")"
done

# The figures, as "name = number", for the flow bench
echo "route_violations = $route_violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
