#!/bin/bash
# Conversion control from RTL to a routed block, with its slack and violations for signoff
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
design=conversion_control
platform=ihp-sg13g2

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME is not set" >&2; exit 1; }
for tool in yosys openroad; do
    command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

cores=$(nproc)
[ "$cores" -gt 4 ] && cores=4

# Fresh run
for area in logs objects reports results; do
    rm -rf "${work:?}/$area/$platform/$design"
done
mkdir -p "$work"

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the flow stopped, see $work/flow.log" >&2
    exit 1
fi
end=$(date +%s)

# Sign-off timing and checks on the routed block
results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base
logs=$work/logs/$platform/$design/base
RESULTS_DIR=$results REPORTS_DIR=$reports LOG_DIR=$logs SDC_FILE="$root/flow/constraint.sdc" \
LOGIC_POWER_FILE="$root/spice/logic_power.spice" \
PLATFORM_DIR="$FLOW_HOME/platforms/$platform" \
    openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 || {
    tail -n 40 "$work/report.log" >&2
    echo "flow: the report stopped, see $work/report.log" >&2
    exit 1
}

grep -E '^[a-z_]+ = ' "$work/report.log"
echo "wall_seconds = $((end - start))"
