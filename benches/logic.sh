#!/bin/sh
# Health-test bench of trng_ctrl under Icarus
set -eu

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -Wall -s tb_trng_health -o "$out/tb_trng_health.vvp" \
    rtl/trng_health_pkg.sv rtl/trng_health.sv rtl/trng_ctrl.sv \
    tests/rtl/health_source.sv tests/rtl/tb_trng_health.sv
vvp -n "$out/tb_trng_health.vvp" </dev/null > "$out/logic.log"
cat "$out/logic.log"

# A run that stopped before its figures is a failed run
grep -q '^failures = [0-9]' "$out/logic.log"
grep -q '^unknown_outputs = [0-9]' "$out/logic.log"
