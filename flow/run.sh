#!/bin/sh
# Run the stock ORFS flow on column_ctrl into build/flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
mkdir -p "$work"
cd "$work"

# Yosys's abc hangs where TMPDIR is long and TERM is unset
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

echo "flow: ORFS from $FLOW_HOME into $work"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    "$@"
echo "flow: done in $(( $(date +%s) - start )) s"
