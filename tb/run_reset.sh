#!/usr/bin/env bash
# Search logic reset test
set -euo pipefail
cd "$(dirname "$0")/.."

build=build/logic
mkdir -p "$build"

echo "reset test: compiling"
iverilog -g2012 -Wall -o "$build/reset_tb.vvp" -s penbolo_search_reset_tb \
    rtl/penbolo_search.sv tb/penbolo_search_reset_tb.sv

echo "reset test: running"
vvp -n "$build/reset_tb.vvp" | tee "$build/reset_tb.log"
grep -q '^reset_unknown_outputs = 0$' "$build/reset_tb.log" || {
    echo "reset test: no clean count of unknown outputs"
    exit 1
}
