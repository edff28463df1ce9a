#!/usr/bin/env bash
# Houlux sequencer through the stock OpenROAD flow: rtl/sequencer.sv to a routed sky130hd block with flow/config.mk
# and flow/sequencer.sdc. Works in $SIGNOFF_DIR if set, else build/flow. Prints setup_slack_ns and hold_slack_ns
# (worst of the slow and fast corners, from the final report of the routed block, with its extracted parasitics)
# and route_violations (the detailed router's DRC count); exits non-zero if the flow fails or a figure can't be read.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
fail() { echo "flow: $*" >&2; exit 1; }

for tool in make yosys openroad; do command -v "$tool" >/dev/null || fail "$tool is not installed"; done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow at FLOW_HOME"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "no sky130A kit under PDK_ROOT"
mkdir -p "$work"
export HOULUX_ROOT=$root
design=sky130hd/houlux_sequencer/base

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish >"$work/flow.log" 2>&1 ||
  { tail -40 "$work/flow.log"; fail "the flow failed (log: $work/flow.log)"; }

# the final report's worst slacks (over both corners, routed and extracted), and the detailed router's violations
report=$work/logs/$design/6_report.json
route=$work/logs/$design/5_2_route.json
metric() { python3 -c 'import json, sys; print(json.load(open(sys.argv[1])).get(sys.argv[2], ""))' "$1" "$2"; }
[ -f "$report" ] || fail "no final report $report"
[ -f "$route" ] || fail "no detailed-route metrics $route"
setup=$(metric "$report" finish__timing__setup__ws)
hold=$(metric "$report" finish__timing__hold__ws)
violations=$(metric "$route" detailedroute__route__drc_errors)
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
[[ $setup =~ $number ]] || fail "no setup slack in $report"
[[ $hold =~ $number ]] || fail "no hold slack in $report"
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in $route"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
