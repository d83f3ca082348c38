#!/bin/sh
# ----------------------------------------------------------------------------
# logic.sh    Sequencer testbench and reset test in Icarus
# ----------------------------------------------------------------------------

set -u

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
status=0

# The testbench file comes first, so the RTL takes its timescale
run() {
    bench=$1
    shift
    if ! iverilog -g2012 -Wall -o "$work/$bench.vvp" -s "$bench" "benches/logic/$bench.sv" \
            rtl/bethall_sequencer.sv > "$work/$bench.compile.log" 2>&1; then
        cat "$work/$bench.compile.log" >&2
        echo "logic: $bench does not compile" >&2
        status=1
        return
    fi
    vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1 || status=1
    grep -v '\$finish called' "$work/$bench.log"
    for figure in "$@"; do
        if ! grep -Eq "^$figure = [0-9]+\$" "$work/$bench.log"; then
            echo "logic: $bench printed no $figure" >&2
            status=1
        fi
    done
}

run bethall_sequencer_tb failures
run bethall_sequencer_reset_tb unknown_outputs

exit $status
