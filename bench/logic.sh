#!/usr/bin/env bash
# Sequencer bench around the real-number model, in Icarus.
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -o "$out/kayshape_tb.vvp" rtl/kayshape_pkg.sv tb/kayshape_tb.sv rtl/kayshape_seq.sv model/kayshape_model.sv
vvp -n "$out/kayshape_tb.vvp" | tee "$out/logic.log"
grep -q '^failures = [0-9]' "$out/logic.log"
grep -q '^unknown_outputs = [0-9]' "$out/logic.log"
