#!/usr/bin/env bash
# ==============================================================================
# sequencer.sh      Sequencer benches in Icarus, failures and unknown outputs
# ==============================================================================
set -u

# run folder, taken before moving to the project root
out=${SIGNOFF_DIR:-}
if [ -n "$out" ]; then
    mkdir -p "$out" && out=$(cd "$out" && pwd)
fi
cd "$(dirname "$0")/.."
out=${out:-build/sequencer}
mkdir -p "$out"

iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}
status=0

# compile, run and take one figure from each bench
bench() {
    local name=$1 figure=$2
    shift 2
    local line
    if ! "$iverilog" -g2012 -I rtl -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
        echo "$name: compile failed (see $out/$name.compile.log)"
        status=1
        return
    fi
    if ! "$vvp" -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
        echo "$name: run failed (see $out/$name.log)"
        status=1
    fi
    line=$(grep -E "^$figure = [0-9]+\$" "$out/$name.log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "$name: no $figure line (see $out/$name.log)"
        status=1
        return
    fi
    echo "$line"
}

bench safrix_sequencer_tb failures \
    benches/safrix_sequencer_tb.sv rtl/safrix_sequencer.sv rtl/safrix_slice_model.sv
bench safrix_sequencer_reset_tb unknown_outputs \
    benches/safrix_sequencer_reset_tb.sv rtl/safrix_sequencer.sv

exit $status
