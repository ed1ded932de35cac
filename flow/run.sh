#!/usr/bin/env bash
# SAR logic through the stock flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
cores="${FLOW_CORES:-2}"

if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "run.sh: PDK_ROOT is unset or does not hold sky130A (PDK_ROOT='${PDK_ROOT:-}')" >&2
    exit 1
fi
export PDK_ROOT

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: FLOW_HOME does not hold the flow's Makefile" >&2
    exit 1
fi

# Start from scratch, because the flow does not see a changed configuration
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing" "$work/sar_logic.spice"

# Run from the work folder, because the extractor leaves files in the current one.
# Settings given to the project's make must not reach the flow's.
mkdir -p "$work"
cd "$work"
export TMPDIR=/tmp
unset MAKEFLAGS MFLAGS MAKELEVEL

echo "flow: sar_logic on sky130hd, $cores cores, work in $work"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$cores"
echo "flow: finished in $(( $(date +%s) - start )) s"

# Type the routed netlist out for ngspice
python3 "$root/cells/sar_logic.py"
