#!/usr/bin/env bash
# Sequencer testbench and reset test in Icarus

set -u

root=$(pwd)
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$work"

# The kit's own cell models, with unit delays on the sequential cells
cells=("$kit/primitives.v" "$kit/sky130_fd_sc_hd.v")
flags=(-g2012 -DFUNCTIONAL "-DUNIT_DELAY=#1")

designs=(rtl gates)
declare -A sources=([rtl]="$root/rtl/ldo_seq.sv" [gates]="$root/build/ldo_seq.v")

fail() {
    echo "rtl: $*" >&2
    exit 1
}

# Print one figure from a log, or stop if it is missing
figure() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^$name = \([0-9][0-9]*\)$/\1/p" "$log")
    [ -n "$value" ] || fail "$log printed no $name"
    echo "$value"
}

compile() {
    local out=$1
    shift
    iverilog "${flags[@]}" -o "$out" "${cells[@]}" "$@" 2> "$out.log" \
        || { grep -v 'Choosing typ expression' "$out.log" >&2; fail "compilation of $out failed"; }
}

simulate() {
    local vvp=$1 log=$2
    shift 2
    vvp -n "$vvp" "$@" > "$log" 2>&1 || { tail -20 "$log" >&2; fail "simulation $log failed"; }
}

failures=0
unknown=0

for design in "${designs[@]}"; do
    source=${sources[$design]}
    [ -f "$source" ] || fail "$source is missing (make seq builds the gate netlist)"

    echo "rtl: $design: compiling the testbench on $source"
    compile "$work/bench_$design.vvp" "$source" "$root/tests/rtl/ldo_seq_tb.sv"
    echo "rtl: $design: running the testbench"
    simulate "$work/bench_$design.vvp" "$work/bench_$design.log"
    grep '^ldo_seq_tb:' "$work/bench_$design.log"
    count=$(figure failures "$work/bench_$design.log") || exit 1
    echo "rtl: $design: $count failures"
    failures=$((failures + count))

    echo "rtl: $design: compiling the reset test"
    compile "$work/reset_$design.vvp" "$source" "$root/tests/rtl/ldo_seq_reset_tb.sv"
    for level in 0 1; do
        echo "rtl: $design: reset with EN $level"
        simulate "$work/reset_$design.vvp" "$work/reset_${design}_en$level.log" "+en=$level"
        grep '^ldo_seq_reset_tb:' "$work/reset_${design}_en$level.log"
        count=$(figure unknown_outputs "$work/reset_${design}_en$level.log") || exit 1
        echo "rtl: $design: $count unknown outputs with EN $level"
        unknown=$((unknown + count))
    done
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"
