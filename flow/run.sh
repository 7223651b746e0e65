#!/usr/bin/env bash
# Search logic from RTL to routed layout with the stock OpenROAD flow; results in build/flow.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# KLayout, Yosys and Qt keep state under HOME and XDG_RUNTIME_DIR: give them folders in the build, so
# that a user's macros are never loaded and nothing is written outside it.
export HOME="$work/home" XDG_RUNTIME_DIR="$work/runtime"
mkdir -p "$HOME"
mkdir -m 700 "$XDG_RUNTIME_DIR"

# Run make from the build folder, not from FLOW_HOME: extraction leaves a scratch file in the working directory.
make -f "$FLOW_HOME/Makefile" \
  FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  finish 2>&1 | tee "$work/flow.log"
