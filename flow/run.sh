#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

work=${FLOW_WORK:-$root/build/flow}
mkdir -p "$work"
start=$(date +%s)
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-4}" \
    "$@"
echo "flow: $(( $(date +%s) - start )) s"
