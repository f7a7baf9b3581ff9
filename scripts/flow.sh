#!/usr/bin/env bash
# ==============================================================================
# flow.sh      OpenROAD flow and corner timing of the sequencer
# ==============================================================================
set -euo pipefail

root=$(pwd)
[ -f "$root/flow/config.mk" ] || { echo "flow.sh: run from the project root" >&2; exit 1; }
flow_home=${FLOW_HOME:-/opt/orfs/flow}
lib_dir=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
run=${SIGNOFF_DIR:-build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
results=$run/results/sky130hd/safrix_sequencer/base
reports=$run/reports/sky130hd/safrix_sequencer/base
logs=$run/logs/sky130hd/safrix_sequencer/base
start=$SECONDS

fail() {
    echo "flow.sh: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Flow from the RTL
# ------------------------------------------------------------------------------

rm -rf "$run/results" "$run/logs" "$run/reports" "$run/objects"
(
    cd "$run"
    make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$run" NUM_CORES=2 finish
) > "$run/flow.log" 2>&1 || { tail -n 30 "$run/flow.log" >&2; fail "the flow failed, see $run/flow.log"; }

for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "missing $results/$file"
done

# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

drc_report=$reports/5_route_drc.rpt
route_log=$logs/5_2_route.log
[ -f "$drc_report" ] || fail "missing $drc_report"
[ -f "$route_log" ] || fail "missing $route_log"
violations=$(grep -c 'violation type:' "$drc_report" || true)
logged=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$route_log" | tail -n 1)
[ -n "$logged" ] || fail "no violation count in $route_log"
[ "$logged" -eq "$violations" ] || fail "$route_log counts $logged violations, $drc_report lists $violations"

# ------------------------------------------------------------------------------
# Slack, one corner at a time
# ------------------------------------------------------------------------------

worst_slack() {
    local corner=$1 lib=$2 log=$run/timing_$1.log setup hold
    [ -f "$lib" ] || fail "missing $lib"
    TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef TIMING_LIB=$lib \
    TIMING_SDC=$root/flow/constraint.sdc \
        openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > "$log" 2>&1 \
        || fail "timing at the $corner corner failed, see $log"
    setup=$(awk '$1 == "setup_slack_ns" && $2 ~ /^-?[0-9]+\.[0-9]+$/ { print $2 }' "$log")
    hold=$(awk '$1 == "hold_slack_ns" && $2 ~ /^-?[0-9]+\.[0-9]+$/ { print $2 }' "$log")
    [ -n "$setup" ] && [ -n "$hold" ] || fail "no setup or hold slack in $log"
    awk -v setup="$setup" -v hold="$hold" -v period=50 'BEGIN {
        worst = (setup < hold) ? setup : hold
        if (setup > period || hold > period) exit 1
        printf "%.3f\n", worst
    }' || fail "unconstrained paths at the $corner corner, see $log"
}

slow=$(worst_slack slow "$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib")
fast=$(worst_slack fast "$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib")

echo "route_violations = $violations"
echo "worst_slack_slow_ns = $slow"
echo "worst_slack_fast_ns = $fast"
echo "flow.sh: flow and timing took $((SECONDS - start)) s" >&2
