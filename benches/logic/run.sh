#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh   Trim logic bench and reset test in Icarus
# ----------------------------------------------------------------------------
set -eu

out=${SIGNOFF_DIR:-build/logic}
limit=${LOGIC_TIMEOUT:-300}
mkdir -p "$out"

fail() {
    echo "logic bench: $*" >&2
    exit 1
}

# compile and run one testbench; Icarus's "sorry" marks an unsupported construct
simulate() {
    name=$1
    shift
    iverilog -g2012 -Wall -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1 \
        || { cat "$out/$name.compile.log" >&2; fail "$name does not compile"; }
    if grep -qi 'sorry' "$out/$name.compile.log"; then
        cat "$out/$name.compile.log" >&2
        fail "$name uses a construct that Icarus does not support"
    fi
    status=0
    timeout "$limit" vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 || status=$?
    if [ "$status" -ne 0 ]; then
        tail -20 "$out/$name.log" >&2
        fail "$name stopped with status $status"
    fi
}

# every figure that a row reads must be printed exactly once
require() {
    count=$(grep -c "^$2 = [0-9][0-9]*\$" "$out/$1.log" || true)
    [ "$count" -eq 1 ] || fail "$1 printed '$2' $count times"
}

simulate trim_tb rtl/fanrail_trim.sv benches/logic/trim_amplifier.sv benches/logic/fanrail_trim_tb.sv
simulate reset_tb rtl/fanrail_trim.sv benches/logic/fanrail_trim_reset_tb.sv

require trim_tb failures
require trim_tb cases
require reset_tb unknown_after_reset

grep -v '\$finish called' "$out/trim_tb.log"
grep -v '\$finish called' "$out/reset_tb.log"
