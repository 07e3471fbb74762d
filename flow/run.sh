#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=${1:?usage: flow/run.sh WORK_FOLDER}
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

# FRESH START
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
cd "$work"

# OpenMP threads that spin while they wait took the global placer from 5 to 160 CPU seconds on a
# shared machine, so they are told to sleep.
export OMP_WAIT_POLICY=PASSIVE

# nproc reads OMP_NUM_THREADS, which signoff sets to 1 for a bench, and the detailed router on one
# thread was the flow's longest step (17 of 22 CPU minutes). Four threads gave the same slacks,
# cell count and route violations at tt.
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work"
      NUM_CORES="${NUM_CORES:-4}")

# STOCK FLOW
"${orfs[@]}"

# EACH CORNER ALONE
for corner in slow fast; do
  "${orfs[@]}" run RUN_SCRIPT="$flow_dir/corner_sta.tcl" RUN_LOG_NAME_STEM="7_sta_$corner" \
    STA_CORNER="$corner" STA_SDC="$flow_dir/ctrl.sdc"
done
