#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
run=$root/build/flow
logs=${SIGNOFF_DIR:-$run}
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run")
export PROJECT_ROOT=$root

# the flow lays out the project's own gate netlist
make -s build/seq/hrd_seq.v >&2
rm -rf "$run"
mkdir -p "$run" "$logs"

# place and route, then the kit's KLayout DRC deck on the GDS
if ! "${flow[@]}" finish drc > "$logs/flow.log" 2>&1; then
    tail -n 40 "$logs/flow.log" >&2
    exit 1
fi

# timing at both corners in the flow's own environment; a crash leaves figures missing
"${flow[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing > "$logs/timing.log" 2>&1

reports=$run/reports/sky130hd/hrd_seq/base
python3 scripts/flow_figures.py "$reports/timing_figures.txt" "$reports/5_route_drc.rpt" "$reports/6_drc.lyrdb"
