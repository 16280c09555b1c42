#!/bin/sh
# Logic bench around the real-number model in Verilator; prints its figures only from a whole run
set -u

dir=${SIGNOFF_DIR:-$(mktemp -d)}
build=$dir/ctrl_bench
mkdir -p "$build"

if ! verilator --binary --timing --timescale 1ns/1ps -Wno-ZERODLY -j 2 -Itests/cases/model_ideal --top-module ctrl_bench \
        --Mdir "$build" -o ctrl_bench verif/ctrl_bench.sv model/akepyr_model.sv rtl/akepyr_ctrl.sv \
        > "$dir/ctrl_bench_build.log" 2>&1; then
    tail -n 20 "$dir/ctrl_bench_build.log" >&2
    echo "ctrl_bench: build failed" >&2
    exit 1
fi

"$build/ctrl_bench" > "$dir/ctrl_bench.log" 2>&1
status=$?
grep '^FAIL' "$dir/ctrl_bench.log"

summary=$(grep -E '^ctrl_bench: [0-9]+ checks, [0-9]+ failures$' "$dir/ctrl_bench.log")
if [ "$status" -ne 0 ] || [ -z "$summary" ]; then
    tail -n 20 "$dir/ctrl_bench.log" >&2
    echo "ctrl_bench: simulation stopped early (exit $status)" >&2
    exit 1
fi

echo "$summary" | awk '{ print "checks = " $2; print "failures = " $4 }'
