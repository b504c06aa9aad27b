#!/bin/bash
# Self-checking Icarus bench of the conversion control, figures for signoff
set -euo pipefail

cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "logic: $tool not found" >&2; exit 1; }
done

iverilog -g2012 -s conversion_control_tb -o "$work/conversion_control_tb.vvp" \
    rtl/conversion_control.sv tests/logic/conversion_control_tb.sv
vvp -n "$work/conversion_control_tb.vvp" > "$work/conversion_control_tb.log"

# A bench that stops early prints no totals, so both lines must be there.
status=0
for figure in failures unknown_outputs; do
    line=$(grep -E "^$figure = [0-9]+$" "$work/conversion_control_tb.log" || true)
    if [ -z "$line" ]; then
        echo "logic: no '$figure' line in $work/conversion_control_tb.log" >&2
        status=1
    else
        echo "$line"
    fi
done
grep -vE '^(failures|unknown_outputs) = ' "$work/conversion_control_tb.log" >&2 || true
exit $status
