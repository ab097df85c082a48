#!/bin/bash
# Usage: flow/run.sh WORK_FOLDER
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"

# The router and the repair steps take three threads at most.
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=3)

# STOCK FLOW
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }

# TIMING AND POWER OF THE ROUTED DESIGN
# The stock run target pipes OpenROAD through tee and loses its exit status, so the report
# ends with a line of its own that the bench requires.
FLOW_REPORT="$work/reports/asap7/pllctl/base/final_corners.rpt" \
    "${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_final_corners \
    > "$work/report.log" 2>&1 || { tail -40 "$work/report.log"; exit 1; }
