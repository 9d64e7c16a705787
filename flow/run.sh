#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
work=$(cd "$work" && pwd)

export PROJECT_ROOT="$root"
export WORK_HOME="$work"
export NUM_CORES=1
export TMPDIR=/tmp
flow="make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$root/flow/config.mk"
results="$work/results/sky130hd/tdc_encoder/base"
logs="$work/logs/sky130hd/tdc_encoder/base"

# FLOW
# Make runs in the work folder, so the files that the tools leave in their working folder
# stay out of FLOW_HOME.
cd "$work"
rm -rf results logs reports objects
if ! $flow finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# TIMING
# Both corners are timed on the final database with the routed parasitics.
SLOW_LIB_FILES=$($flow -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')
FAST_LIB_FILES=$($flow -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p')
export SLOW_LIB_FILES FAST_LIB_FILES
if ! ENCODER_RESULTS="$results" ENCODER_SDC="$root/flow/constraint.sdc" \
  openroad -exit -no_init -no_splash -log report.log "$root/flow/report.tcl" > /dev/null 2>&1; then
  tail -n 30 report.log >&2
  echo "flow: the timing report failed" >&2
  exit 1
fi

# FIGURES
for figure in setup_slack_ns hold_slack_ns core_area_um2 cell_count; do
  grep -Ex "$figure = -?[0-9]+(\.[0-9]+)?" report.log || { echo "flow: no $figure in $work/report.log" >&2; exit 1; }
done
violations=$(sed -n 's/^[[:space:]]*"detailedroute__route__drc_errors": \([0-9][0-9]*\),\{0,1\}$/\1/p' "$logs/5_2_route.json")
[ -n "$violations" ] || { echo "flow: no violation count in $logs/5_2_route.json" >&2; exit 1; }
echo "route_violations = $violations"
