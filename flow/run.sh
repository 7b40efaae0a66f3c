#!/usr/bin/env bash
# =============================================================================
# run.sh  sequencer through the stock OpenROAD flow
# =============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Yosys's abc hangs on a long TMPDIR.
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
make -C "${FLOW_HOME:-/opt/orfs/flow}" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-$(nproc)}" \
    > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow failed, log in $work/flow.log" >&2
    exit 1
}
