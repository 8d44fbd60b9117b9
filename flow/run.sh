#!/bin/sh
set -eu

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

root=$(cd "$(dirname "$0")/.." && pwd)
run="$root/build/flow"
logs="$run/logs/sky130hd/curwake_seq/base"

rm -rf "$run"
mkdir -p "$run"
cp "$root/rtl/curwake_seq.sv" "$root/flow/constraint.sdc" "$root/flow/post_cts.tcl" "$run/"

# synthesis to routing and the final database
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" CURWAKE_RUN="$run" \
    finish > "$run/flow.log" 2>&1 || fail "the flow failed, see $run/flow.log"

# slack at each corner
CURWAKE_RUN="$run" openroad -exit -no_init "$root/flow/report.tcl" > "$run/report.log" 2>&1 ||
    fail "timing of the routed block failed, see $run/report.log"
figures=$(grep -E '^(setup|hold)_slack_(slow|fast)_ns = -?[0-9.]+$' "$run/report.log") || true
[ "$(echo "$figures" | grep -c .)" -eq 4 ] || fail "timing printed no slack at some corner, see $run/report.log"
echo "$figures"

# violations left by the detailed router
python3 - "$logs/5_2_route.json" <<'PYTHON' || fail "no routing figure in $logs/5_2_route.json"
import json
import sys

metrics = json.load(open(sys.argv[1]))
print(f"route_violations = {int(metrics['detailedroute__route__drc_errors'])}")
PYTHON
