#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${FLOW_WORK:-${SIGNOFF_DIR:-$root/build/flow}}")
platform=$FLOW_HOME/platforms/ihp-sg13g2
design=ihp-sg13g2/hebquill_dsp/base

# ORFS
# The stock flow runs from our work folder, so nothing is written under $FLOW_HOME. Earlier results
# are removed first, because ORFS does not see a change in the tap include.
for folder in logs objects reports results; do
    rm -rf "${work:?}/$folder/$design"
done
mkdir -p "$work/signoff"
if ! (cd "$work" && make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish) > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: ORFS failed, see $work/flow.log" >&2
    exit 1
fi

# ROUTING VIOLATIONS
python3 - "$work/logs/$design/5_2_route.json" <<'PYTHON'
import json
import sys

metrics = json.load(open(sys.argv[1]))
print(f"route_violations = {metrics['detailedroute__route__drc_errors']}")
print(f"antenna_violations = {metrics['detailedroute__antenna__violating__nets']}")
PYTHON

# TIMING
FLOW_RESULTS=$work/results/$design FLOW_REPORTS=$work/signoff FLOW_SDC=$root/flow/constraint.sdc \
SLOW_LIB_FILE=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
FAST_LIB_FILE=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
    openroad -exit -no_init -no_splash "$root/flow/timing.tcl" > "$work/signoff/timing.log" 2>&1 || {
    tail -n 20 "$work/signoff/timing.log" >&2
    echo "flow: timing failed" >&2
    exit 1
}
grep -E '^(setup|hold)_slack_[a-z_]*ns = ' "$work/signoff/timing.log"
grep -q '^setup_slack_ns = ' "$work/signoff/timing.log" && grep -q '^hold_slack_ns = ' "$work/signoff/timing.log"
