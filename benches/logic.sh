#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

iverilog -g2012 -o "$work/trsw_cal_tb.vvp" "$root/rtl/trsw_cal.sv" "$root/tests/logic/trsw_cal_tb.sv"

if ! vvp -n "$work/trsw_cal_tb.vvp" > "$work/trsw_cal_tb.log" 2>&1; then
    cat "$work/trsw_cal_tb.log"
    echo "logic bench: simulation failed" >&2
    exit 1
fi

# the first failures are enough to start from
grep '^FAIL ' "$work/trsw_cal_tb.log" | head -n 20 || true

for figure in cycles_max failures cases; do
    line=$(grep -E "^$figure = [0-9]+$" "$work/trsw_cal_tb.log" || true)
    if [ -z "$line" ]; then
        echo "logic bench: no $figure in the simulation log" >&2
        exit 1
    fi
    echo "$line"
done
