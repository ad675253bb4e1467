#!/usr/bin/env bash
# Usage: flow/run.sh WORK_FOLDER
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
cores=${NUM_CORES:-2}
# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# make runs in the work folder, because RCX writes to the current folder.
orfs() {
  make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" KAISTEP_ROOT="$root" NUM_CORES="$cores" "$@"
}
view() {
  orfs -s "print-$1" | sed -n "s/^$1: //p"
}

# PLACE AND ROUTE
# A stale run is removed first, because the flow's targets do not depend on its configuration.
cd "$work"
rm -rf logs objects reports results
orfs finish
results=$work/results/sky130hd/kaistep_sar/base

# ACTIVITY
# The routed netlist is simulated, so every net of the power analysis has its own toggles.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o activity.vvp \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$root/flow/activity_tb.sv" "$results/6_final.v"
vvp -n activity.vvp > activity.log

# TIMING AT EACH CORNER, POWER AT TYPICAL
report() {
  local lib
  lib=$(view "$2")
  [[ -f $lib ]] || { echo "run.sh: no Liberty file for $2 ('$lib')" >&2; exit 1; }
  KAISTEP_RESULTS=$results KAISTEP_SDC=$root/flow/kaistep_sar.sdc KAISTEP_LIB=$lib \
    openroad -exit -no_init -threads 1 "$root/flow/report.tcl" > "$1.log" 2>&1
}
report timing_slow SLOW_LIB_FILES
report timing_fast FAST_LIB_FILES
KAISTEP_VCD=$work/activity.vcd report power_typical KAISTEP_TYPICAL_LIB
