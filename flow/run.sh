#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh : Bunquat logic through the OpenROAD flow, lane then top
# ------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
target=${1:-finish}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"
python=${PYTHON_EXE:-python3}

# Under sign-off the run lives in the bench's own folder
if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=${FLOW_WORK:-$SIGNOFF_DIR/flow}
else
    work=${FLOW_WORK:-$root/build/flow}
fi

# The flow stops itself within this many minutes, ahead of the bench's own limit, because
# a bench killed by sign-off leaves its tools running and their CPU time uncounted.
budget=${BQ_FLOW_MINUTES:-40}

lane_run=ihp-sg13g2/bq_top_bq_lane/base
top_run=ihp-sg13g2/bq_top/base

flow() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-1}" "$@"
}

lane() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/bq_lane/config.mk" FLOW_HOME="$FLOW_HOME" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-1}" "$@"
}

# ==================================================================
# Steps, run under the budget
# ==================================================================

# Synthesis's counts are printed as soon as each synthesis ends. The lane is hardened
# through the top's BLOCKS, whose abstract has slow and fast views only. The typical view is
# written here, because the top's synthesis reads it, and only for a new lane, because a
# new view makes the top start again from synthesis.
if [[ ${1:-} == --steps ]]; then
    target=$2
    times > "$work/times_lane_before.txt"
    lane synth
    "$python" "$root/flow/figures.py" --synthesis lane "$work/reports/$lane_run"
    flow build_macros
    typical=$work/results/$lane_run/bq_lane_typ.lib
    if [[ ! $typical -nt $work/results/$lane_run/6_final.odb ]]; then
        lane CORNERS=typ do-generate_abstract
    fi
    times > "$work/times_lane_after.txt"
    flow synth
    "$python" "$root/flow/figures.py" --synthesis top "$work/reports/$top_run"
    [[ $target == synth ]] || flow "$target"
    times > "$work/times_top_after.txt"
    exit 0
fi

# ==================================================================
# Flow
# ==================================================================

# The target "figures" only reads the reports of an earlier run.
if [[ $target != figures ]]; then
    mkdir -p "$work"
    rm -f "$work"/times_*.txt
    times > "$work/times_before.txt"
    status=0
    "$python" "$root/flow/budget.py" "$budget" -- bash "$0" --steps "$target" || status=$?
    times > "$work/times_after.txt"
    "$python" "$root/flow/figures.py" --cpu "$work" || status=$?
    (( status == 0 )) || exit "$status"
fi
[[ $target == finish || $target == figures ]] || exit 0

# ==================================================================
# Figures
# ==================================================================

"$python" "$root/flow/figures.py" "$work/logs/$lane_run" "$work/reports/$lane_run" \
    "$work/logs/$top_run" "$work/reports/$top_run"
