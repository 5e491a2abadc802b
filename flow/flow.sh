#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow.sh: ORFS run and sign-off timing of krihad_seq
# ------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/krihad_seq/base
reports=$work/reports/sky130hd/krihad_seq/base

orfs() {
  make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    "$@"
}

# ------------------------------------------------------------------ flow
# Nothing of an earlier build is reused.

rm -rf "$work"
mkdir -p "$work"

orfs finish

# ------------------------------------------------------------------ timing
# One corner per session, each with the flow's own Liberty of that corner.

for corner in slow fast; do
  name=${corner^^}_LIB_FILES
  lib=$(orfs -s "print-$name" | sed -n "s/^$name: //p")
  test -n "$lib"
  FLOW_CORNER=$corner FLOW_LIB=$lib FLOW_RESULTS=$results FLOW_REPORTS=$reports \
    FLOW_SDC=$root/flow/constraint.sdc \
    sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$reports/timing_$corner.log" 2>&1
done

# ------------------------------------------------------------------ antennas

FLOW_RESULTS=$results FLOW_REPORTS=$reports \
  openroad -no_init -no_splash -exit "$root/flow/antenna.tcl" > "$reports/antenna.log" 2>&1
