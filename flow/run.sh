#!/usr/bin/env bash
# ==============================================================================
# run.sh  orgbal_seq through the stock ORFS flow on sky130hd
# ==============================================================================

set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/orgbal_seq/base

orfs() {
  make --no-print-directory --file="$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 "$@"
}

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# ------------------------------------------------------------------------------
# Synthesis to GDS, then DRC of the GDS
# ------------------------------------------------------------------------------

if ! orfs finish drc > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "run.sh: the flow failed, see build/flow/flow.log" >&2
  exit 1
fi

# ------------------------------------------------------------------------------
# Timing on the routed block, one corner at a time
# ------------------------------------------------------------------------------

for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  lib=$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")
  if [[ -z $lib ]]; then
    echo "run.sh: config.mk gives no $variable" >&2
    exit 1
  fi
  if ! ORGBAL_CORNER=$corner ORGBAL_LIB=$lib ORGBAL_RESULTS=$results \
       ORGBAL_SDC=$root/flow/constraint.sdc \
       openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl" \
       > "sta_$corner.log" 2>&1; then
    tail -n 20 "sta_$corner.log" >&2
    echo "run.sh: timing at the $corner corner failed" >&2
    exit 1
  fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

cd "$root"
python3 -m orgbal.flow "$work"
