#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    Stock ORFS flow and corner timing of stage_code
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/orfs
: "${FLOW_HOME:?FLOW_HOME is not set}"
orfs=(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out"
      PROJECT_ROOT="$root" NUM_CORES=2)

rm -rf "$out"
mkdir -p "$out"

setting() {
    "${orfs[@]}" "print-$1" | sed -n "s/^$1: //p"
}

results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
slow_lib=$(setting SLOW_LIB_FILES)
fast_lib=$(setting FAST_LIB_FILES)
for value in "$results" "$logs" "$slow_lib" "$fast_lib"; do
    [ -n "$value" ] || { echo "flow: a setting of flow/config.mk is empty" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------

start=$(date +%s)
if ! "${orfs[@]}" finish > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log"
    echo "flow: the ORFS flow failed, see $out/flow.log" >&2
    exit 1
fi
for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || { echo "flow: $results/$file is missing" >&2; exit 1; }
done

route_drc=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json") || { echo "flow: no routing DRC count in 5_2_route.json" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Timing, one corner loaded at a time
# ------------------------------------------------------------------------------
# The SPEF comes from the platform's single set of OpenRCX rules, so both
# corners see the same wiring.

cat > "$out/corner.tcl" <<'TCL'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

if { ![check_setup -verbose] } {
    puts "corner: check_setup found unconstrained or unclocked paths"
    exit 1
}
set antennas [check_antennas]
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts [format "corner: %.4f %.4f %d" [worst_slack -max] [worst_slack -min] $antennas]
TCL

declare -A slack
antennas=0
for corner in slow fast; do
    lib_var=${corner}_lib
    log=$out/corner_$corner.log
    if ! CORNER_LIB=${!lib_var} RESULTS=$results SDC=$root/flow/constraint.sdc \
            openroad -no_init -no_splash -exit -threads 1 "$out/corner.tcl" > "$log" 2>&1; then
        tail -n 20 "$log"
        echo "flow: timing at the $corner corner failed, see $log" >&2
        exit 1
    fi
    read -r setup hold count < <(sed -n 's/^corner: \([-0-9.e]* [-0-9.e]* [0-9]*\)$/\1/p' "$log") || true
    if [ -z "${count:-}" ]; then
        echo "flow: no slack line in $log" >&2
        exit 1
    fi
    slack[$corner]=$(python3 -c '
import math, sys
values = [float(value) for value in sys.argv[1:]]
if not all(math.isfinite(value) and abs(value) < 1e3 for value in values):
    sys.exit("flow: unconstrained slack " + " ".join(sys.argv[1:]))
print(f"{min(values):.4f}")
' "$setup" "$hold")
    echo "flow: $corner corner, setup slack $setup ns, hold slack $hold ns"
    antennas=$(( count > antennas ? count : antennas ))
    unset setup hold count
done

echo "flow: $route_drc routing DRC errors, $antennas antenna violations, $(( $(date +%s) - start )) s"
echo "violations = $(( route_drc + antennas ))"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
