#!/usr/bin/env bash
# edge_counter from RTL to a routed layout, timed at each corner: flow/run.sh [WORK_FOLDER]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
reports=$work/reports/ihp-sg13g2/edge_counter/base
flow=(make -C "${FLOW_HOME:-/opt/orfs/flow}" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

export PROJECT_ROOT=$root
"${flow[@]}" finish

# The flow's run target pipes through tee and so exits 0 after an error: the reports are removed
# first, so that a failed run leaves none.
for corner in slow fast; do
    rm -f "$reports/6_timing_$corner.rpt"
    "${flow[@]}" run RUN_SCRIPT="$root/flow/corner_report.tcl" TIMING_CORNER=$corner \
        RUN_LOG_NAME_STEM=6_timing_$corner
done
