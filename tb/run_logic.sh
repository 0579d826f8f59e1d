#!/usr/bin/env bash
# Search logic bench around the channel model
set -euo pipefail
cd "$(dirname "$0")/.."

build=build/logic
cases=(
    tests/cases/logic_tt.txt
    tests/cases/logic_ss_cold.txt
    tests/cases/logic_ff_hot.txt
    tests/cases/logic_offset.txt
    tests/cases/logic_sequences.txt
)
[ "$#" -gt 0 ] && cases=("$@")

# check the case files before compiling
for file in "${cases[@]}"; do
    [ -r "$file" ] || { echo "logic bench: case file $file is missing or unreadable"; exit 1; }
done
mkdir -p "$build"
printf '%s\n' "${cases[@]}" > "$build/cases.list"

# compile the logic, the model and the testbench
echo "logic bench: compiling"
iverilog -g2012 -Wall -o "$build/search_tb.vvp" -s penbolo_search_tb \
    rtl/penbolo_search.sv model/penbolo_channel.sv tb/penbolo_search_tb.sv

# run every case; a failed case is counted, a run that stops short is not a result
echo "logic bench: running ${#cases[@]} case files"
vvp -n "$build/search_tb.vvp" +cases="$build/cases.list" | tee "$build/search_tb.log"
grep -q '^failures = [0-9][0-9]*$' "$build/search_tb.log" || {
    echo "logic bench: the simulation ended without a count of failures"
    exit 1
}
