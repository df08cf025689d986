#!/usr/bin/env bash
# Sequencer place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export PROJECT_DIR=$root
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp

# Work outside the flow's own tree
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow to the final report
echo "flow: synthesis to finish in $work" >&2
start=$(date +%s)
status=0
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish >"$work/flow.log" 2>&1 || status=$?
elapsed=$(( $(date +%s) - start ))
echo "flow: make finished with status $status after $elapsed s" >&2
if [ "$status" -ne 0 ]; then
  tail -n 40 "$work/flow.log" >&2
  exit 1
fi

# Read the figures from the flow's reports
reports=$work/reports/sky130hd/sequencer/base
logs=$work/logs/sky130hd/sequencer/base
python3 "$root/scripts/flow_report.py" \
  "$reports/6_corners.rpt" "$logs/5_2_route.json" "$reports/5_route_drc.rpt"
