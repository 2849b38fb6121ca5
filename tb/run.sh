#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    Icarus benches of stage_code
# ------------------------------------------------------------------------------
set -euo pipefail

out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/logic
mkdir -p "$out"
total=0

run_bench() {
    local name=$1
    shift
    local log=$out/$name.log

    if ! iverilog -g2012 -Wall -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log"
        echo "logic: $name does not compile" >&2
        exit 1
    fi
    if ! vvp -n "$out/$name.vvp" > "$log" 2>&1; then
        tail -n 20 "$log"
        echo "logic: $name stopped with an error" >&2
        exit 1
    fi

    local results
    results=$(sed -n 's/^RESULT failures=\([0-9][0-9]*\)$/\1/p' "$log")
    if [ "$(printf '%s\n' "$results" | grep -c .)" -ne 1 ]; then
        tail -n 20 "$log"
        echo "logic: $name printed no single result line" >&2
        exit 1
    fi
    grep -v '^RESULT ' "$log" | grep -v '\$finish called' || true
    echo "logic: $name, $results failures"
    total=$((total + results))
}

run_bench stage_code_tb rtl/stage_code.sv model/stage_model.sv tb/stage_code_tb.sv
run_bench stage_code_reset_tb rtl/stage_code.sv tb/stage_code_reset_tb.sv
run_bench stage_code_pd_tb rtl/stage_code.sv tb/stage_code_pd_tb.sv

# the undelayed branch and a one-period wake-up
run_bench stage_code_pd_short_tb -Pstage_code_pd_tb.DELAY=0 -Pstage_code_pd_tb.WAKE=1 \
    rtl/stage_code.sv tb/stage_code_pd_tb.sv

echo "failures = $total"
