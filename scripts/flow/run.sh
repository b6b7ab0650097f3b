#!/usr/bin/env bash
# control logic through the stock flow
set -euo pipefail
cd "$(dirname "$0")/../.."

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export NUM_CORES=2
root="$PWD"
work="$root/build/flow"
results="$work/results/sky130hd/control/base"
reports="$work/reports/sky130hd/control/base"

# Run make from the work folder, so that nothing the flow writes lands in FLOW_HOME.
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/scripts/flow/config.mk" \
        WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" route > "$work/flow.log" 2>&1); then
    tail -30 "$work/flow.log"
    echo "flow: the stock flow failed, see build/flow/flow.log" >&2
    exit 1
fi

# count the detailed router's violations
drc="$reports/5_route_drc.rpt"
test -f "$drc" || { echo "flow: the detailed router wrote no report" >&2; exit 1; }
echo "route_violations = $(grep -c '^violation type' "$drc" || true)"

# time the routed design at both corners
if ! RESULTS="$results" SDC=scripts/flow/constraint.sdc \
        openroad -no_init -no_splash -exit scripts/flow/timing.tcl > "$work/timing.log" 2>&1; then
    tail -30 "$work/timing.log"
    echo "flow: the timing script failed, see build/flow/timing.log" >&2
    exit 1
fi
grep -E '^[a-z]+ corner: ' "$work/timing.log"
for figure in setup_slack_ns hold_slack_ns; do
    grep -E "^$figure = " "$work/timing.log" || { echo "flow: no $figure in build/flow/timing.log" >&2; exit 1; }
done
