#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

iverilog -g2012 -o "$work/trsw_cal_reset_tb.vvp" "$root/rtl/trsw_cal.sv" "$root/tests/logic/trsw_cal_reset_tb.sv"

if ! vvp -n "$work/trsw_cal_reset_tb.vvp" > "$work/trsw_cal_reset_tb.log" 2>&1; then
    cat "$work/trsw_cal_reset_tb.log"
    echo "reset test: simulation failed" >&2
    exit 1
fi

grep '^unknown output' "$work/trsw_cal_reset_tb.log" || true

for figure in unknown_outputs outputs; do
    line=$(grep -E "^$figure = [0-9]+$" "$work/trsw_cal_reset_tb.log" || true)
    if [ -z "$line" ]; then
        echo "reset test: no $figure in the simulation log" >&2
        exit 1
    fi
    echo "$line"
done
