#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
if [ $# -ne 1 ]; then
    echo "usage: flow_seq.sh TOP (hrd_seq or hrd_seq_pair)" >&2
    exit 2
fi
top=$1
root=$(pwd)
run=$root/build/flow/$top
logs=${SIGNOFF_DIR:-$run}
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run")
export PROJECT_ROOT=$root FLOW_TOP=$top

# the flow lays out the project's own gate netlist
make -s "build/seq/$top.v" >&2
rm -rf "$run"
mkdir -p "$run" "$logs"

# place and route, then the kit's KLayout DRC deck on the GDS
if ! "${flow[@]}" finish drc > "$logs/flow.log" 2>&1; then
    tail -n 40 "$logs/flow.log" >&2
    exit 1
fi

# timing at both corners in the flow's own environment; a crash leaves figures missing
"${flow[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing > "$logs/timing.log" 2>&1

reports=$run/reports/sky130hd/$top/base
python3 scripts/flow_figures.py "$reports/timing_figures.txt" "$reports/5_route_drc.rpt" "$reports/6_drc.lyrdb"
