#!/usr/bin/env bash
# lna_ctrl through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform sky130hd), routed,
# into build/ctrl (or the folder given as $1): synthesis of rtl/lna_ctrl.sv, floorplan, placement,
# the (empty) clock tree step, routing and the final report with OpenRCX's SPEF. The flow's
# settings are flow/lna_ctrl/config.mk, its constraints flow/lna_ctrl/constraint.sdc.
# Writes nothing into $FLOW_HOME: make runs from the work folder with WORK_HOME there.
# Exits non-zero when a step fails or a final result is missing.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-build/ctrl}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "ctrl_flow.sh: $tool is not on PATH" >&2; exit 1; }
done
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/lna_ctrl/base
start=$SECONDS
# The tools on PATH, so that the flow does not depend on where they are installed. The flow's
# Makefile runs its steps one at a time (-j1, and none of a calling make's job flags, whose
# parallel steps race in its floorplan rules: "No rule to make target 2_1_floorplan.sdc").
( cd "$work" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -j1 -f "$FLOW_HOME/Makefile" --no-print-directory \
    DESIGN_CONFIG="$root/flow/lna_ctrl/config.mk" WORK_HOME="$work" \
    OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" \
    YOSYS_EXE="$(command -v yosys)" KLAYOUT_CMD="$(command -v klayout)" \
    finish ) >"$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "ctrl_flow.sh: the flow failed (log: $work/flow.log)" >&2; exit 1; }
for f in 6_final.v 6_final.odb 6_final.def 6_final.gds 6_final.spef 6_final.sdc; do
  [ -s "$results/$f" ] || { echo "ctrl_flow.sh: the flow wrote no $f" >&2; exit 1; }
done
echo "ctrl_flow.sh: routed lna_ctrl into $results in $((SECONDS - start)) s"
