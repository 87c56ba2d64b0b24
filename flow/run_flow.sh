#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build}/flow
results=$out/results/sky130hd/gonda_cal/base

# Yosys's abc can hang under a long TMPDIR, as a test harness may set.
export TMPDIR=/tmp

fail() {
    echo "$1" >&2
    exit 1
}

flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" "$@"
}

rm -rf "$out"
mkdir -p "$out"
cd "$out"
start=$(date +%s)

# STOCK FLOW
if ! flow NUM_CORES="${NUM_CORES:-2}" > flow.log 2>&1; then
    tail -n 40 flow.log
    fail "flow failed, see $out/flow.log"
fi

# ONE CORNER AT A TIME
# The Liberty views are taken from the flow's own settings, so the check can never
# time a different corner from the one the flow repaired.
check() {
    local corner=$1
    local lib
    lib=$(flow -s "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")
    [[ -f $lib ]] || fail "no single Liberty file for the $corner corner"
    shift
    if ! env RESULTS="$results" LIB="$lib" REPORT="$out/check_$corner.txt" "$@" \
            openroad -exit -no_init "$root/flow/final_check.tcl" > "check_$corner.log" 2>&1; then
        tail -n 20 "check_$corner.log"
        fail "final check at the $corner corner failed"
    fi
}
check slow DRC_REPORT="$out/final_drc.rpt"
check fast

value() {
    local found
    found=$(awk -v key="$2" '$1 == key { print $2 }' "check_$1.txt")
    [[ -n $found ]] || fail "no $2 in the $1 check"
    echo "$found"
}
worst() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a < b ? a : b) }'; }

# FIGURES
drc=$(value slow drc)
antenna=$(value slow antenna)
slow_setup=$(value slow setup_ns)
slow_hold=$(value slow hold_ns)
fast_setup=$(value fast setup_ns)
fast_hold=$(value fast hold_ns)

echo "route_drc = $drc"
echo "antenna_nets = $antenna"
echo "violations = $((drc + antenna))"
echo "slack_slow_ns = $(worst "$slow_setup" "$slow_hold")"
echo "slack_fast_ns = $(worst "$fast_setup" "$fast_hold")"
echo "flow_seconds = $(( $(date +%s) - start ))"
echo "bench_complete = 1"
