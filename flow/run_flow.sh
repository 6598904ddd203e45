#!/bin/sh
# Stock ORFS flow of the logic on sky130hd, and its figures
set -eu

root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/trng_ctrl/base
logs=$work/logs/sky130hd/trng_ctrl/base
reports=$work/reports/sky130hd/trng_ctrl/base
out=${SIGNOFF_DIR:-$work}
# A fresh work folder each run, so no step is taken from an earlier one
rm -rf "$work"
mkdir -p "$work" "$out"

nice -n 10 make -C "${FLOW_HOME:-/opt/orfs/flow}" DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES=1 > "$out/flow.log" 2>&1 || {
    tail -20 "$out/flow.log"
    exit 1
}

FLOW_RESULTS=$results openroad -no_init -exit "$root/flow/flow_figures.tcl" > "$out/figures.log" 2>&1
cat "$out/figures.log" >> "$out/flow.log"

# Every figure must be found, a missing one is an error and never a zero
route_violations=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p' \
    "$logs/5_2_route.log" | tail -1)
grep -q 'DRT-0198\] Complete detail routing' "$logs/5_2_route.log"
test -f "$reports/5_route_drc.rpt"
drc_markers=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
antenna_nets=$(sed -n 's/^antenna_nets = \([0-9]*\)$/\1/p' "$out/figures.log")
antenna_pins=$(sed -n 's/.*ANT-0001\] Found \([0-9]*\) pin violations.*/\1/p' "$out/figures.log" | tail -1)
setup=$(sed -n 's/^setup_slack_ns = \(-*[0-9.]*\)$/\1/p' "$out/figures.log")
hold=$(sed -n 's/^hold_slack_ns = \(-*[0-9.]*\)$/\1/p' "$out/figures.log")
area=$(sed -n 's/^Design area \([0-9.]*\) um^2 \([0-9.]*\)% utilization.*/\1/p' "$out/figures.log")
power_slow=$(awk '/^power corner slow/ {c=1} c && /^Total/ {print $5 * 1000; exit}' "$out/figures.log")
power_fast=$(awk '/^power corner fast/ {c=1} c && /^Total/ {print $5 * 1000; exit}' "$out/figures.log")

for figure in "$route_violations" "$drc_markers" "$antenna_nets" "$antenna_pins" "$setup" \
              "$hold" "$area" "$power_slow" "$power_fast"; do
    if [ -z "$figure" ]; then
        echo "flow: a report could not be parsed (see $out/flow.log)" >&2
        exit 1
    fi
done

echo "route_violations = $route_violations"
echo "drc_markers = $drc_markers"
echo "antenna_violations = $((antenna_nets + antenna_pins))"
echo "violations = $((route_violations + drc_markers + antenna_nets + antenna_pins))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "area_um2 = $area"
echo "power_slow_mw = $power_slow"
echo "power_fast_mw = $power_fast"
