#!/usr/bin/env bash
# =====================================================================================================
# run.sh: controller through ORFS, then its timing and power
# =====================================================================================================
# Usage: flow/run.sh [VAR=value ...]   (ORFS make settings over flow/config.mk, for trials)
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=$(realpath -m "${FLOW_OUT:-$ROOT/build/flow}")
RUN=$OUT/run
: "${FLOW_HOME:?FLOW_HOME is not set: the folder of the ORFS flow}"
NUM_CORES=${NUM_CORES:-2}

case "$OUT/" in
  "$ROOT"/build/*) ;;
  *) echo "flow/run.sh: FLOW_OUT must lie under $ROOT/build/" >&2; exit 1 ;;
esac
rm -rf "$OUT"
mkdir -p "$RUN"

# Tracks on the cells' grid: 0.48 in x and 0.42 in y on Metal1 to Metal5; the top metals as the kit has them.
{
  for m in Metal1 Metal2 Metal3 Metal4 Metal5; do
    echo "make_tracks $m -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
  done
  echo "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"
  echo "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
} > "$RUN/make_tracks.tcl"

# Global routing: Metal2 is also where every pin is reached from Metal1, so the global router keeps
# only a tenth of it (and 0.3 of Metal3) and sends the vertical runs up to Metal4: with 0.3 on every
# layer it put 96 % of the wire on Metal2 and Metal3, and the detailed router's first pass left
# 3,216 violations there (Radtank design notes, "The lean controller").
cat > "$RUN/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment Metal2 0.9
set_global_routing_layer_adjustment Metal3 0.7
set_global_routing_layer_adjustment Metal4 0.3
set_global_routing_layer_adjustment Metal5 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# After the clock tree: the SDC again on the built tree (propagated clocks), then timing repair at
# both corners and legalisation.
cat > "$RUN/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
source $::env(RADTANK_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
TCL

export WORK_HOME=$OUT
MAKEVARS=(DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$OUT" FLOW_VARIANT=base NUM_CORES="$NUM_CORES" "$@")
make -C "$FLOW_HOME" "${MAKEVARS[@]}" finish > "$OUT/make.log" 2>&1 \
  || { tail -40 "$OUT/make.log"; echo "flow/run.sh: the flow failed; see $OUT/make.log" >&2; exit 1; }

# Timing on the final layout, one corner to a session (the flow's own parasitics, 6_final.spef), and
# the area. The logic's power is the power bench's, from its own switching (benches/power.py).
RESULTS=$OUT/results/ihp-sg13g2/radtank_ctrl/base
REPORTS=$OUT/reports/ihp-sg13g2/radtank_ctrl/base
for corner in slow fast; do
  RADTANK_CORNER=$corner RADTANK_RESULTS=$RESULTS RADTANK_REPORT=$REPORTS/7_sta_$corner.rpt \
  RADTANK_SDC=$ROOT/flow/constraint.sdc PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 \
    openroad -no_init -threads 1 -exit "$ROOT/flow/sta.tcl" > "$OUT/logs/sta_$corner.log" 2>&1 \
    || { tail -20 "$OUT/logs/sta_$corner.log"; echo "flow/run.sh: timing at $corner failed" >&2; exit 1; }
done
echo "flow/run.sh: done; results in $RESULTS, reports in $REPORTS"
