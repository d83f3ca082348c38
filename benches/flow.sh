#!/bin/sh
# ----------------------------------------------------------------------------
# flow.sh    OpenROAD flow of the sequencer on sky130hd
# ----------------------------------------------------------------------------

set -eu

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
rm -rf "$work/orfs"
mkdir -p "$work/orfs"

# Yosys's abc hangs on a long TMPDIR
scratch=$(mktemp -d /tmp/flowXXXX)
trap 'rm -rf "$scratch"' EXIT

start=$(date +%s)
if ! TMPDIR=$scratch make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        BETHALL_ROOT="$root" WORK_HOME="$work/orfs" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: OpenROAD-flow-scripts failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow ran in $(( $(date +%s) - start )) s"

python3 benches/post/flow.py "$work/orfs"
