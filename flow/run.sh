#!/usr/bin/env bash
# The control logic through the kit's stock OpenROAD-flow-scripts ASAP7 platform, from
# rtl/control.sv to the routed block, then its worst slacks at the slow and fast corners.
# Usage: flow/run.sh [WORK_FOLDER]   (default build/flow; FLOW_CORES sets the flow's threads)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"
export TMPDIR=/tmp  # Yosys's abc can hang with a long TMPDIR and no terminal
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES="${FLOW_CORES:-2}")
"${flow[@]}" finish
"${flow[@]}" run RUN_SCRIPT="$root/flow/corners.tcl" RUN_LOG_NAME_STEM=corners
