#!/bin/sh
# Reset test of the conversion logic in Icarus; prints its figure only from a whole run
set -u

dir=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$dir"

if ! iverilog -g2012 -Wall -o "$dir/ctrl_reset.vvp" verif/ctrl_reset_tb.sv rtl/akepyr_ctrl.sv \
        > "$dir/ctrl_reset_build.log" 2>&1; then
    cat "$dir/ctrl_reset_build.log" >&2
    echo "ctrl_reset: build failed" >&2
    exit 1
fi

vvp -n "$dir/ctrl_reset.vvp" > "$dir/ctrl_reset.log" 2>&1
status=$?
grep ' unknown .*, first at ' "$dir/ctrl_reset.log"

summary=$(grep -E '^ctrl_reset: [0-9]+ samples, [0-9]+ unknown output bits$' "$dir/ctrl_reset.log")
if [ "$status" -ne 0 ] || [ -z "$summary" ]; then
    tail -n 20 "$dir/ctrl_reset.log" >&2
    echo "ctrl_reset: simulation stopped early (exit $status)" >&2
    exit 1
fi

echo "$summary" | awk '{ print "samples = " $2; print "unknown_outputs = " $4 }'
