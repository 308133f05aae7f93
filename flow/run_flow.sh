#!/usr/bin/env bash
# usage: flow/run_flow.sh OUTPUT_DIR
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:?usage: flow/run_flow.sh OUTPUT_DIR}")
config=$root/flow/hc_ctrl/config.mk
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

case $out in
  "$FLOW_HOME"*) echo "run_flow.sh: $out lies inside FLOW_HOME" >&2; exit 2 ;;
esac

# only an empty folder or an earlier run of this script is emptied
if [ -e "$out" ] && [ -n "$(ls -A "$out")" ] && [ ! -f "$out/flow.log" ]; then
  echo "run_flow.sh: $out holds files of another kind, and is left alone" >&2
  exit 2
fi
rm -rf "$out"
mkdir -p "$out/timing"

orfs=(make --no-print-directory -C "$out" -f "$FLOW_HOME/Makefile"
  DESIGN_CONFIG="$config" WORK_HOME="$out" FLOW_HOME="$FLOW_HOME" NUM_CORES=1)

# each step logs to its own file, and a failed one shows its last lines
step() {
  local log=$1
  shift
  if ! "$@" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "run_flow.sh: step failed, log in $log" >&2
    exit 1
  fi
}

# synthesis to detailed routing
step "$out/flow.log" "${orfs[@]}" route

# timing and area of the routed database, one corner at a time
for corner in slow fast; do
  step "$out/timing/$corner.log" "${orfs[@]}" run RUN_SCRIPT="$root/flow/hc_ctrl/timing.tcl" \
    TIMING_CORNER=$corner TIMING_DIR="$out/timing" RUN_LOG_NAME_STEM=timing_$corner
done
step "$out/timing/area.log" "${orfs[@]}" run RUN_SCRIPT="$root/flow/hc_ctrl/area.tcl" \
  TIMING_DIR="$out/timing" RUN_LOG_NAME_STEM=area
