#!/bin/bash
# usage: icarus_bench.sh LABEL TESTBENCH NOTE_PATTERN FIGURE...
set -euo pipefail

label=$1
bench=$2
notes=$3
shift 3

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

iverilog -g2012 -o "$work/$bench.vvp" "$root/rtl/trsw_cal.sv" "$root/tests/logic/$bench.sv"

if ! vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1; then
    cat "$work/$bench.log"
    echo "$label: simulation failed" >&2
    exit 1
fi

# the first notes are enough to start from
grep "$notes" "$work/$bench.log" | head -n 20 || true

for figure in "$@"; do
    line=$(grep -E "^$figure = [0-9]+$" "$work/$bench.log" || true)
    if [ -z "$line" ]; then
        echo "$label: no $figure in the simulation log" >&2
        exit 1
    fi
    echo "$line"
done
