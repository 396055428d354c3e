#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh : Bunquat logic through the OpenROAD flow
# ------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
target=${1:-finish}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"

# Under sign-off the run lives in the bench's own folder
if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=${FLOW_WORK:-$SIGNOFF_DIR/flow}
else
    work=${FLOW_WORK:-$root/build/flow}
fi

# Flow
# Sign-off starts every bench with NUM_CORES=1. The placer, the pin access and the router take
# every core instead, or the flow does not finish within its bench's time limit.
# The target "figures" only reads the reports of an earlier run.
if [[ $target != figures ]]; then
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
        WORK_HOME="$work" NUM_CORES="$(nproc)" "$target"
fi
[[ $target == finish || $target == figures ]] || exit 0

# Figures
"${PYTHON_EXE:-python3}" "$root/flow/figures.py" "$work/logs/ihp-sg13g2/bq_top/base" \
    "$work/reports/ihp-sg13g2/bq_top/base"
