#!/usr/bin/env bash
# Icarus run of the search's self-checking testbench; prints its figures.
set -euo pipefail
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
iverilog -g2012 -I tests/cases -o "$out/logic_tb.vvp" benches/logic_tb.sv rtl/search.sv
vvp -n "$out/logic_tb.vvp" | tee "$out/logic.log"
grep -q '^failures = ' "$out/logic.log"
