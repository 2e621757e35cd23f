#!/bin/sh
# ==============================================================================================
# timing.sh                                    Synthesis and decision-path timing of tubil_ctrl
# ==============================================================================================
# Needs LIBERTY, SOURCES (absolute paths, packages first) and BUILD; run from rtl/timing.
set -eu

: "${LIBERTY:?}" "${SOURCES:?}" "${BUILD:?}"
mkdir -p "$BUILD"

# Yosys script: the sources, then synthesis.ys with the paths filled in
{
    echo "read_slang $SOURCES --top tubil_ctrl --keep-hierarchy"
    sed -e "s#{LIBERTY}#$LIBERTY#g" -e "s#{BUILD}#$BUILD#g" synthesis.ys
} > "$BUILD/synthesis.ys"

yosys -q -l "$BUILD/yosys.log" -s "$BUILD/synthesis.ys" > /dev/null
test -s "$BUILD/tubil_ctrl.v"

LIBERTY="$LIBERTY" BUILD="$BUILD" sta -no_init -exit decision_path.tcl > "$BUILD/sta.log" 2>&1
grep -q '^decision_slack_ns = ' "$BUILD/sta.log" || { cat "$BUILD/sta.log"; exit 1; }

# totals of the design hierarchy, the select included
cells=$(awk '/=== design hierarchy ===/ { top = 1 } top && $NF == "cells" { print $1; exit }' \
    "$BUILD/cells.txt")
area=$(awk '/Chip area for top module/ { print $NF; exit }' "$BUILD/cells.txt")
test -n "$cells" && test -n "$area"
echo "cells = $cells"
echo "area_um2 = $area"
grep -E '^(decision_slack|decision_slack_driven|worst_setup_slack|worst_hold_slack)_ns = ' \
    "$BUILD/sta.log"
echo "reports: $BUILD/sta.log, $BUILD/cells.txt"
