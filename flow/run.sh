#!/usr/bin/env bash
# ============================================================================
# run.sh                    control logic through the stock OpenROAD flow
# ============================================================================
# Usage: flow/run.sh [WORK] [ORFS targets]. Every output goes under WORK
# (default build/flow). No LVS is run, because the kit's `make lvs` fails as
# installed.

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
shift || true
mkdir -p "$work"

make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" FLOW_ROOT="$root" \
    WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 \
    "${@:-finish}"
