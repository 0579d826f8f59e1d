#!/usr/bin/env bash
# Stock OpenROAD flow of the search logic
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
logs=$work/logs/sky130hd/penbolo_search/base

# empty the work folder, because the flow reuses whatever results it finds there
echo "flow: emptying build/flow"
rm -rf "$work"
mkdir -p "$work"

# Run each stage, keeping the tools' output in one log. Drop the settings of any make
# that called this script, so its job server and flags do not reach the flow.
unset MAKEFLAGS MFLAGS MAKELEVEL
started=$SECONDS
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
            FLOW_VARIANT=base NUM_CORES=2 "$stage" >> "$work/flow.log" 2>&1; then
        echo "flow: stage $stage stopped, the end of build/flow/flow.log follows"
        tail -n 20 "$work/flow.log" | sed 's/^/    /'
        exit 1
    fi
done
echo "flow: done in $((SECONDS - started)) s, log in build/flow/flow.log"

# read violations and slack
python3 flow/report.py "$logs/5_2_route.json" "$logs/6_report.json"
