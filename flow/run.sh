#!/usr/bin/env bash
# Runs the window counter from RTL to a routed block, then DRC and timing at each corner.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/window_counter/base
reports=$work/reports/ihp-sg13g2/window_counter/base
export TMPDIR=/tmp

step() {
  local log=$1
  shift
  if ! "$@" > "$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "run.sh: failed, see $log" >&2
    exit 1
  fi
}

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/sta"
mkdir -p "$work/sta"

# SYNTHESIS TO ROUTING
step "$work/orfs.log" make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish

# DRC
# The density rules are left out: they hold for the whole chip after its fill, which a block of
# this size cannot meet alone.
step "$work/sta/drc.log" klayout -b -rd in_gds="$results/6_final.gds" \
  -rd report_file="$reports/6_drc.lyrdb" -rd densityRules=false -rd threads=1 \
  -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc"

# STATIC TIMING
# Sign-off times this kit with maximum and minimum RC about 11 % from nominal, so the extraction
# is scaled by as much at the slow and at the fast corner.
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow fast; do
  case $corner in
    slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib rc=1.11 ;;
    fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib rc=0.89 ;;
  esac
  STA_CORNER=$corner STA_LIB=$lib_dir/$lib STA_RC_FACTOR=$rc STA_RESULTS=$results \
    STA_SDC=$root/flow/constraint.sdc STA_OUT=$work/sta \
    STA_RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules \
    step "$work/sta/$corner.log" openroad -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl"
done
