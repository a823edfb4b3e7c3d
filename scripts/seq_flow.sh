#!/usr/bin/env bash
# Sequencer place and route
# Usage: scripts/seq_flow.sh (from the project's root); works in $SIGNOFF_DIR or build/seq_flow
set -euo pipefail
root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/seq_flow}")
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
for tool in yosys openroad; do
    command -v $tool > /dev/null || { echo "seq_flow: $tool not found" >&2; exit 1; }
done

# Run the stock flow from a folder of its own, so that nothing lands in $FLOW_HOME or the sources.
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results
flow=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/seq/config.mk"
      WORK_HOME="$work" NUM_CORES=1)

# synthesis to detailed routing
for step in synth floorplan place cts route; do
    echo "seq_flow: $step"
    "${flow[@]}" $step > "$work/$step.log" 2>&1 || { tail -30 "$work/$step.log"; echo "seq_flow: $step failed" >&2; exit 1; }
done

# extract the routed wires and time both corners
echo "seq_flow: timing"
"${flow[@]}" run RUN_SCRIPT="$root/flow/seq/report.tcl" > "$work/timing.log" 2>&1 \
    || { tail -30 "$work/timing.log"; echo "seq_flow: timing failed" >&2; exit 1; }

reports=$work/reports/ihp-sg13g2/seq/base
logs=$work/logs/ihp-sg13g2/seq/base
cd "$root"
tclsh scripts/seq_figures.tcl "$reports/timing" "$logs/5_2_route.log"
