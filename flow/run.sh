#!/usr/bin/env bash
# The sequencer through the kit's stock OpenROAD flow, then its slack and violations.
set -euo pipefail
root=$(pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp

make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="$(nproc)" > "$work/flow.log" 2>&1 \
    || { echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2; exit 1; }

base=ihp-sg13g2/kayshape_seq/base
results=$work/results/$base
drc=$work/reports/$base/5_route_drc.rpt
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.sdc" "$drc"; do
    [ -f "$file" ] || { echo "flow: $file is missing" >&2; exit 1; }
done

RESULTS=$results REPORTS=$work PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 \
    openroad -exit -no_init flow/sta.tcl > "$work/sta.log" 2>&1 \
    || { echo "flow: timing failed, see $work/sta.log" >&2; exit 1; }
grep '^# ' "$work/sta.log"
grep -E '^(setup|hold)_slack_ns = -?[0-9.]+$' "$work/sta.log"
antenna=$(sed -n 's/^antenna_violations = \([0-9]*\)$/\1/p' "$work/sta.log")
[ -n "$antenna" ] || { echo "flow: no antenna count in $work/sta.log" >&2; exit 1; }
[ "$(grep -cE '^(setup|hold)_slack_ns = -?[0-9.]+$' "$work/sta.log")" = 2 ] \
    || { echo "flow: no slack in $work/sta.log" >&2; exit 1; }
routing=$(grep -c 'violation type' "$drc" || true)
echo "# routing DRC markers $routing, antenna violations $antenna"
echo "violations = $((routing + antenna))"
