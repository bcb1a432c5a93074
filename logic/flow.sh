#!/usr/bin/env bash
# test_entry through the kit's stock OpenROAD flow on sky130hd, then timed at each corner alone
# usage: logic/flow.sh [WORK]   (default $FLOW_WORK, else build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
work=${1:-${FLOW_WORK:-build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# every run starts empty, because ORFS skips any step whose output exists
rm -rf "$work"/{logs,objects,reports,results} "$work"/timing_{slow,fast}.rpt

# ORFS leaves scratch files where it runs, which must not be $FLOW_HOME
cd "$work"
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/logic/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}")
"${orfs[@]}" finish
"${orfs[@]}" drc

# slack at each corner, with the Liberty of config.mk's CORNERS
results=$work/results/sky130hd/test_entry/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A corner_lib=([slow]=ss_100C_1v60 [fast]=ff_n40C_1v95)
for corner in slow fast; do
  RESULTS="$results" SDC="$root/logic/flow/test_entry.sdc" \
    LIBERTY="$liberty/sky130_fd_sc_hd__${corner_lib[$corner]}.lib" \
    openroad -no_init -exit "$root/logic/flow/timing.tcl" > "$work/timing_$corner.rpt"
done
