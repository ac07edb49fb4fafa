#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export NUM_CORES=2

work="$PWD/build/flow"
reports="$work/reports/sky130hd/sar_control/base"
results="$work/results/sky130hd/sar_control/base"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work")

# a fresh run, so that no figure comes from an earlier one
rm -rf "$work"
mkdir -p "$work"

# stock flow
if ! "${orfs[@]}" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "run_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# worst slack at each corner
if ! "${orfs[@]}" run RUN_SCRIPT="$PWD/flow/report_slack.tcl" RUN_LOG_NAME_STEM=7_slack > "$work/slack.log" 2>&1; then
  tail -n 20 "$work/slack.log" >&2
  echo "run_flow: the slack report failed, see $work/slack.log" >&2
  exit 1
fi

# GDS and abstract LEF of the placed logic, for the converter's top-level layout
if ! "${orfs[@]}" generate_abstract > "$work/abstract.log" 2>&1; then
  tail -n 20 "$work/abstract.log" >&2
  echo "run_flow: the abstract views failed, see $work/abstract.log" >&2
  exit 1
fi
mkdir -p "$work/views"
cp "$results/6_final.gds" "$work/views/sar_control.gds"
cp "$results/sar_control.lef" "$work/views/sar_control.lef"

python3 tools/flow_report.py --drc "$reports/5_route_drc.rpt" --slack "$reports/corner_slack.txt"
