#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build}/logic
rtl=$root/rtl/gonda_cal.sv
bench=("$root/tb/gonda_cal_tb.sv" "$root/model/gonda_model.sv" "$rtl")

rm -rf "$out"
mkdir -p "$out"
cd "$out"

fail() {
    echo "$1" >&2
    exit 1
}

# BUILD
iverilog -g2012 -Wall -o bench.vvp "${bench[@]}" > icarus_build.log 2>&1 \
    || { cat icarus_build.log; fail "icarus could not build the bench"; }
iverilog -g2012 -Wall -o reset.vvp "$root/tb/gonda_cal_reset_tb.sv" "$rtl" > icarus_reset_build.log 2>&1 \
    || { cat icarus_reset_build.log; fail "icarus could not build the reset test"; }
verilator --binary --timing -j 2 -Wno-fatal --top-module gonda_cal_tb -Mdir verilator -o gonda_cal_tb \
    "${bench[@]}" > verilator_build.log 2>&1 \
    || { tail -n 30 verilator_build.log; fail "verilator could not build the bench"; }

# RUN
timeout 600 vvp -n bench.vvp > icarus_bench.log 2>&1 || fail "icarus bench stopped"
timeout 600 vvp -n reset.vvp > icarus_reset.log 2>&1 || fail "icarus reset test stopped"
timeout 600 verilator/gonda_cal_tb > verilator_bench.log 2>&1 || fail "verilator bench stopped"

# FIGURES
# Both simulators print the bench's figures under the same names, so a failure in
# either one fails the row.
for log in icarus_bench icarus_reset verilator_bench; do
    grep -qx "bench_complete = 1" "$log.log" || { cat "$log.log"; fail "$log did not finish"; }
    echo "# $log"
    grep -E "^(fail: |[a-z_]+ = )" "$log.log" | grep -v "^bench_complete = "
done
echo "bench_complete = 1"
