#!/usr/bin/env bash
# control logic bench around the model in Icarus
set -euo pipefail
cd "$(dirname "$0")/../.."

work="${SIGNOFF_DIR:-build/logic}"
params="${LOGIC_MODEL_PARAMS:-model/parameters_tt.svh}"
mkdir -p "$work/params"

# The model's parameter module includes model_params.svh, so the typical corner's file goes in under that name.
[ -f "$params" ] || { echo "logic: no model parameters in $params" >&2; exit 1; }
cp "$params" "$work/params/model_params.svh"

# compile and run
iverilog -g2012 -Wall -Wno-timescale -s logic_bench -I "$work/params" -o "$work/logic_bench.vvp" \
    model/*.sv rtl/control.sv tests/logic/logic_bench.sv
vvp -n "$work/logic_bench.vvp" | tee "$work/logic_bench.log"

# A run that stops before its summary has no figure to give.
grep -q '^failures = [0-9]*$' "$work/logic_bench.log" || { echo "logic: no figure in the log" >&2; exit 1; }
