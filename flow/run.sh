#!/usr/bin/env bash
# ldo_seq through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$root/build/flow
cores=${FLOW_CORES:-2}
export FLOW_RESULTS=$work/results/sky130hd/ldo_seq/base
netlist=$work/ldo_seq.final.v
export FLOW_PHYSICAL=$work/ldo_seq.physical

# Run one OpenROAD script on the final database, its log beside the flow's
openroad_step() {
    local script=$1 log=$work/$(basename "$1" .tcl).log
    if ! openroad -no_init -exit -threads 1 "$script" > "$log" 2>&1; then
        grep -v '^OpenROAD\|^Features\|^This program\|^Components' "$log" >&2
        echo "flow: $script failed (log in ${log#"$root"/})" >&2
        exit 1
    fi
    grep "^$(basename "$script" .tcl):" "$log"
}

# Start from an empty work folder so that no stale stage survives
rm -rf "$work"
mkdir -p "$work"
started=$(date +%s)

# Run every stage from synthesis to the final report inside the work folder
echo "flow: stock flow from $FLOW_HOME on $cores cores (log in build/flow/flow.log)"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$cores" > flow.log 2>&1); then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed" >&2
    exit 1
fi
echo "flow: stages done in $(( $(date +%s) - started )) s"

# Check the clock, then hand the netlist over under its final name only once complete
openroad_step flow/check_netlist.tcl
FLOW_NETLIST=$netlist.part openroad_step flow/handoff.tcl
mv "$netlist.part" "$netlist"
echo "flow: done in $(( $(date +%s) - started )) s"
