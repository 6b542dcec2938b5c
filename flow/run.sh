#!/bin/sh
# Controller flow run
set -eu
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME is not set}"
work="$(pwd)/build/flow"

# A fresh start, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$(pwd)/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: make finish failed after $(( $(date +%s) - start )) s; log in build/flow/flow.log" >&2
  exit 1
fi
echo "flow: make finish took $(( $(date +%s) - start )) s" >&2
run="ihp-sg13g2/phase_ctrl/base"
margin="$(sed -n 's/^export HOLD_SLACK_MARGIN *= *//p' flow/config.mk)"
[ -n "$margin" ] || { echo "flow: flow/config.mk sets no HOLD_SLACK_MARGIN" >&2; exit 1; }
exec python3 -m measure.flow --reports "$work/reports/$run" --logs "$work/logs/$run" --hold-margin "$margin"
