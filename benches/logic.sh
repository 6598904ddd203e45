#!/bin/sh
# Health-test bench of trng_ctrl, under Icarus with seeded sources and under Verilator with the jerk model
set -eu

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
rtl="rtl/trng_health_pkg.sv rtl/trng_health.sv rtl/trng_ctrl.sv tests/rtl/health_kinds_pkg.sv"

# Fit of the model bench at tt (clean-clone CI run of f0a12b0, ones fraction 0.592 over 1M bits)
fit="+a=0.554555 +tau_ns=3.16558 +k_y=1.00739 +k_x=0.906594 +sat_y=1000 +sat_x=4.2997"
fit="$fit +delta=0.997819 +width=0.0122689 +lag=0.0919643 +sign_lag=0.511392 +leak=0.0287011"
fit="$fit +trip=-0.00412814 +offset=-0.0187525 +noise=0.01 +seed=1"

# Seeded cases and the reset test
iverilog -g2012 -Wall -s tb_trng_health -o "$out/tb_trng_health.vvp" \
    $rtl tests/rtl/health_source.sv tests/rtl/tb_trng_health.sv
vvp -n "$out/tb_trng_health.vvp" </dev/null > "$out/seeded.log" 2>&1 || true

# Model cases
# The RTL's compares widen to 32 bits as the language defines, so WIDTHEXPAND is off.
if ! verilator --binary --timing -O3 --threads 1 -j 2 -CFLAGS -O2 -Wno-WIDTHEXPAND \
        -DJERK_SOURCE --top-module tb_trng_health -Mdir "$out/obj" -o tb_trng_health \
        $rtl model/jerk_model.sv tests/rtl/tb_trng_health.sv > "$out/verilator.log" 2>&1; then
    cat "$out/verilator.log"
    echo "error: the model bench did not build" >&2
    exit 1
fi

# A case's own plusargs come first, since the first match of a plusarg wins.
run_case() {
    name=$1
    shift
    "$out/obj/tb_trng_health" +case="$name" "$@" $fit > "$out/$name.log" 2>&1 || true
}

run_case good +bits=1000000 &
good=$!
# Delta of the sign current moved past the sign fault's 1.067, both scrolls still visited
run_case biased +delta=1.18
# Locked on the positive scroll, a 26 ns cycle that dips below zero once in about forty samples
run_case periodic +offset=-1.0
# Parked at a stable equilibrium near 3.1 Vu below or above zero
run_case stuck_low +offset=1.5
run_case stuck_high +offset=-1.5
wait "$good" || true

# A run that stopped before its figures is a failed run
complete=yes
total=0
for name in seeded good biased periodic stuck_low stuck_high; do
    log="$out/$name.log"
    grep -v -e '^failures = ' -e '^unknown_outputs = ' "$log" || true
    count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" 2>/dev/null || true)
    if [ -z "$count" ]; then
        echo "FAIL run $name stopped before its figures"
        complete=no
    else
        total=$((total + count))
    fi
done
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/seeded.log" 2>/dev/null || true)
[ -n "$unknown" ] || complete=no
[ "$complete" = yes ] || exit 1

echo "failures = $total"
echo "unknown_outputs = $unknown"
