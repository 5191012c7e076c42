#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh            sar_ctrl through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd -P)
work=$(realpath -m "${1:-$root/build/flow}")

# The flow writes its logs, objects, reports and results under the work
# folder, so a folder in the repository must lie under build/.
case "$work/" in
    "$root/build/"*) ;;
    "$root/"*) echo "run_flow.sh: $work is inside the repository; use build/ or a folder outside" >&2; exit 2 ;;
esac

: "${FLOW_HOME:?FLOW_HOME must point to the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point to the kits}"

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp

mkdir -p "$work"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}"
