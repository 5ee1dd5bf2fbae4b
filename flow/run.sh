#!/usr/bin/env bash
# The duty-cycle generator through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2,
# sg13g2_stdcell) at 10 MHz, timed at the slow and fast Liberty corners with a 5% derate, routed.
# Prints setup_slack_ns, hold_slack_ns (worst of both corners) and violations (routing DRC plus
# antenna). The run lives in $SIGNOFF_DIR/flow under signoff, else in build/flow; it starts afresh.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PYTHON:=python3}"
work=${SIGNOFF_DIR:-$root/build}/flow
rm -rf "$work"
mkdir -p "$work"
log=$work/flow.log
echo "flow: np_dutygen through ORFS in $work (log $log)"
# one thread: the run is small
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 finish > "$log" 2>&1; then
  tail -n 30 "$log"
  echo "flow: ORFS stopped, see $log"
  exit 1
fi
sub=ihp-sg13g2/np_dutygen/base
exec "$PYTHON" "$root/flow/report.py" \
  --slack "$work/reports/$sub/np_corner_slack.rpt" \
  --drc "$work/reports/$sub/5_route_drc.rpt" \
  --route-log "$work/logs/$sub/5_2_route.log" \
  --antenna "$work/reports/$sub/drt_antennas.log" \
  --sdc "$work/results/$sub/6_final.sdc"
