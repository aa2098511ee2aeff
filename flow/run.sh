#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=$(realpath "${FLOW_HOME:-/opt/orfs/flow}")
[ $# -eq 1 ] || { echo "usage: flow/run.sh FOLDER" >&2; exit 2; }
work=$(realpath -m "$1")
case "$work/" in
  "$flow_home"/*) echo "flow: $work lies inside the flow's own tree" >&2; exit 2 ;;
esac
[ -f "$flow_home/Makefile" ] || { echo "flow: no flow under $flow_home" >&2; exit 1; }

export BITCO_ROOT=$root
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=$flow_home
reports=$work/reports/sky130hd/bitco_ctrl/base
logs=$work/logs/sky130hd/bitco_ctrl/base

# FLOW
# Run from the work folder, since some steps write into the current folder.
rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects"
mkdir -p "$work"
cd "$work"
# The flow keeps to two processors, although the kit's DRC deck asks for four threads.
processors=$(python3 -c 'import os; print(",".join(map(str, sorted(os.sched_getaffinity(0))[:2])))')
orfs() {
  taskset -c "$processors" make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 "$@"
}
status=0
{ orfs finish && orfs drc; } > "$work/flow.log" 2>&1 || status=$?
if [ $status -ne 0 ]; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the flow stopped (exit $status); see $work/flow.log" >&2
  exit 1
fi

# TIMING
# Each corner alone, since a session with both mixes their clock latencies.
for corner in slow fast; do
  orfs run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM="timing_$corner" BITCO_CORNER=$corner \
    > /dev/null 2>&1 || { echo "flow: timing at the $corner corner failed; see $logs/timing_$corner.log" >&2; exit 1; }
done

# FIGURES
cd "$root"
python3 -m flow.reports "$reports" "$logs"
