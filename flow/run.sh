#!/bin/bash
# firmlock_logic through the stock ORFS flow: flow/run.sh [TARGET...] (default: finish), into
# $FLOW_WORK (default build/flow)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${FLOW_WORK:-$root/build/flow}")
mkdir -p "$work"
cd "$work"
export TMPDIR=/tmp
exec make -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" "${@:-finish}"
