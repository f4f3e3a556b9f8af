#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  calibration controller through the stock sky130hd flow
# ----------------------------------------------------------------------------
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$project/build/flow
for variable in FLOW_HOME PDK_ROOT; do
  [ -n "${!variable:-}" ] || { echo "run.sh: $variable is not set" >&2; exit 1; }
done
for tool in yosys openroad klayout make; do
  command -v "$tool" >/dev/null || { echo "run.sh: missing tool: $tool" >&2; exit 1; }
done

# Start from nothing, so that no stage is left from another configuration.
# The flow runs in the work folder, where its tools drop their own files. Its
# lvs target fails as installed and is left out, so the routed controller has
# no LVS.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$project/flow/config.mk" \
  WORK_HOME="$work" \
  FLOW_VARIANT=base \
  NUM_CORES=2 \
  finish
