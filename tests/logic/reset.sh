#!/usr/bin/env bash
# control reset test in Icarus
set -euo pipefail
cd "$(dirname "$0")/../.."

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

# compile and run
iverilog -g2012 -Wall -Wno-timescale -o "$work/control_reset.vvp" rtl/control.sv tests/logic/control_reset.sv
vvp -n "$work/control_reset.vvp" | tee "$work/control_reset.log"

# A run that stops before its summary has no figure to give.
grep -q '^unknown_outputs = [0-9]*$' "$work/control_reset.log" || { echo "reset: no figure in the log" >&2; exit 1; }
