#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
reports=$work/signoff
results=$work/results/sky130hd/trsw_cal/base
rules=$PDK_ROOT/sky130A/libs.tech/openlane
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp

# a database left from an earlier run must never be read as this one's
rm -rf "$work"
mkdir -p "$reports"

if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow: the OpenROAD flow failed (build/flow/flow.log)" >&2
    exit 1
fi

library() {
    "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}

openroad_run() {
    local script=$1 log=$2
    shift 2
    if ! env "$@" openroad -exit -no_init -threads 2 "$script" > "$log" 2>&1; then
        tail -n 20 "$log"
        echo "flow: $(basename "$script") failed ($log)" >&2
        exit 1
    fi
}

# routed design checks
openroad_run "$root/flow/checks.tcl" "$reports/checks.log" FLOW_ODB="$results/6_final.odb" FLOW_REPORT="$reports/checks.rpt"

# each corner in a session of its own, with its own extraction
for corner in slow fast; do
    case $corner in
        slow) rc=max liberty=$(library SLOW_LIB_FILES) ;;
        fast) rc=min liberty=$(library FAST_LIB_FILES) ;;
    esac
    openroad_run "$root/flow/timing.tcl" "$reports/$corner.log" FLOW_ODB="$results/6_final.odb" FLOW_LIBERTY="$liberty" \
        FLOW_RCX_RULES="$rules/rules.openrcx.sky130A.$rc.calibre" FLOW_SDC="$root/flow/constraint.sdc" \
        FLOW_REPORT="$reports/$corner.rpt"
done

python3 -m trsw_measures.flow_reports "$reports"
