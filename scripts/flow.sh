#!/usr/bin/env bash
# akepyr_ctrl through the kit's OpenROAD flow, then timing at the slow and fast corners
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$run/results/ihp-sg13g2/akepyr_ctrl/base
logs=$run/logs/ihp-sg13g2/akepyr_ctrl/base
python=${PYTHON_EXE:-python3}

# Yosys's abc hangs with a long TMPDIR when TERM is unset or dumb.
export TMPDIR=/tmp

fail() { echo "flow: $*" >&2; exit 1; }

# Verilog to GDS
rm -rf "$run/results" "$run/logs" "$run/reports" "$run/objects"
if ! (cd "$run" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$run" NUM_CORES=2 > "$run/flow.log" 2>&1); then
    tail -n 30 "$run/flow.log" >&2
    fail "the flow failed, see $run/flow.log"
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "no $file"
done

# routing violations of the last detailed-routing pass
violations=$("$python" - "$logs/5_2_route.json" <<'PY'
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
PY
) || fail "no violation count in 5_2_route.json"

# one corner loaded at a time
declare -A lib=(
    [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
declare -A slack
for corner in slow fast; do
    log=$run/sta_$corner.log
    CORNER_LIB=${lib[$corner]} RESULTS=$results SDC=$root/flow/akepyr_ctrl.sdc \
        openroad -no_init -no_splash -exit "$root/flow/corner_sta.tcl" > "$log" 2>&1 \
        || fail "timing at $corner failed, see $log"
    ! grep -q '^\[ERROR' "$log" || fail "errors in $log"
    slack[$corner]=$("$python" - "$log" <<'PY'
import math, re, sys
text = open(sys.argv[1]).read()
values = [float(re.search(rf"^{name}_slack = (\S+)$", text, re.M).group(1)) for name in ("setup", "hold")]
assert all(math.isfinite(value) and abs(value) < 1e6 for value in values)
print(f"{min(values):.4f}")
PY
) || fail "no setup or hold slack in $log"
done

echo "route_violations = $violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
