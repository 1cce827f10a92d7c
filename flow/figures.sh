#!/usr/bin/env bash
# Route and timing figures of the routed sequencer
set -euo pipefail
cd "$(dirname "$0")/.."

stage=sky130hd/ldo_seq/base
work=build/flow
lib_dir=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
out=${SIGNOFF_DIR:-$work}
export FLOW_RESULTS=$work/results/$stage
export FLOW_SDC=flow/ldo_seq.sdc

fail() {
    echo "figures: $*" >&2
    exit 1
}

# Count what the detailed router left, and check its log agrees
report=$work/reports/$stage/5_route_drc.rpt
log=$work/logs/$stage/5_2_route.log
[ -f "$report" ] || fail "no detailed-route report $report (run make flow)"
[ -f "$log" ] || fail "no detailed-route log $log"
violations=$(grep -c '^violation type' "$report" || true)
logged=$(grep 'Number of violations =' "$log" | tail -n 1 | sed 's/.*= *\([0-9]*\).*/\1/')
[ -n "$logged" ] || fail "the detailed-route log gives no final violation count"
[ "$violations" = "$logged" ] || fail "the report lists $violations violations, the log $logged"
echo "route_violations = $violations"

# Time each corner with its own Liberty alone
for corner in slow:ss_n40C_1v60 fast:ff_100C_1v95; do
    name=${corner%%:*}
    timing_log=$out/timing_$name.log
    echo "figures: $name corner (${corner#*:}), log in $timing_log" >&2
    FLOW_CORNER=$name FLOW_LIB=$lib_dir/sky130_fd_sc_hd__${corner#*:}.lib \
        openroad -no_init -exit -threads 1 flow/timing.tcl > "$timing_log" 2>&1 \
        || fail "timing at $name failed"
    lines=$(grep -E "^(setup|hold)_slack_${name}_ns = " "$timing_log" || true)
    [ "$(printf '%s\n' "$lines" | grep -c .)" = 2 ] || fail "timing at $name printed no slack"
    printf '%s\n' "$lines"
done
