#!/usr/bin/env bash
# ------------------------------------------------------------------
# logic_flow.sh   Welcs logic through the stock OpenROAD flow
# ------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=$FLOW_HOME/platforms/sky130hd
results=$work/results/sky130hd/welcs_logic/base

rm -rf "$work"
mkdir -p "$work/timing"

# ------------------------------------------------------------------
# Synthesis to routing
# ------------------------------------------------------------------

flow=(DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" WELCS_ROOT="$root")
make -C "$FLOW_HOME" --no-print-directory "${flow[@]}" route >"$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log" >&2; exit 1; }

# ------------------------------------------------------------------
# Extraction and antenna check
# ------------------------------------------------------------------

cd "$work/timing"
RESULTS="$results" RCX_RULES="$platform/rcx_patterns.rules" \
    openroad -no_init -exit -threads 1 "$root/flow/extract.tcl" >extract.log 2>&1 \
    || { tail -n 20 extract.log >&2; exit 1; }

# ------------------------------------------------------------------
# Sign-off timing, one corner an OpenSTA run
# ------------------------------------------------------------------

for corner in SLOW FAST; do
    lib=$(make -s -C "$FLOW_HOME" "${flow[@]}" "print-${corner}_LIB_FILES" | sed 's/^[A-Z_]*: *//')
    LIBERTY="$lib" SDC="$root/flow/welcs_logic.sdc" \
        sta -no_init -no_splash -exit "$root/flow/timing.tcl" >"${corner,,}.log" 2>&1 \
        || { tail -n 20 "${corner,,}.log" >&2; exit 1; }
done

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

cp "$work/logs/sky130hd/welcs_logic/base/5_2_route.log" route.log
/usr/bin/python3 "$root/meas/logic_flow.py" "$work/timing"
/usr/bin/python3 "$root/meas/power.py" --routed "$work/timing"
