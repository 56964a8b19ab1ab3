#!/bin/sh
# Control logic through the stock OpenROAD flow on sky130hd, from scratch
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

# The bench reads the final report, so the GDS is streamed only when asked for
case "${1:-}" in
  "") target="$work/logs/sky130hd/pll_logic/base/6_report.log" ;;
  gds) target=gds ;;
  *) echo "usage: flow/run.sh [gds]" >&2; exit 2 ;;
esac

rm -rf "$work"
mkdir -p "$work/home"
echo "flow log: $work/flow.log"

# The flow's tools keep their state under HOME, which is kept inside the run.
# Idle OpenMP threads sleep instead of spinning, so the router's two threads
# cost less CPU time on a shared machine.
HOME="$work/home" OMP_WAIT_POLICY=PASSIVE make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$target" elapsed > "$work/flow.log" 2>&1
