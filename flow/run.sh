#!/bin/sh
# Control logic through the stock OpenROAD flow on sky130hd, from scratch
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work/home"
echo "flow log: $work/flow.log"

# The flow's tools keep their state under HOME, which is kept inside the run.
# Idle OpenMP threads sleep instead of spinning, so the router's two threads
# cost less CPU time on a shared machine.
HOME="$work/home" OMP_WAIT_POLICY=PASSIVE make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 all > "$work/flow.log" 2>&1
