#!/usr/bin/env bash
# The sequencer through the kit's stock OpenROAD flow, then its slack, violations and power.
set -euo pipefail
root=$(pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp

make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1 \
    || { echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2; exit 1; }

base=ihp-sg13g2/kayshape_seq/base
results=$work/results/$base
drc=$work/reports/$base/5_route_drc.rpt
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.sdc" "$drc"; do
    [ -f "$file" ] || { echo "flow: $file is missing" >&2; exit 1; }
done

# STA
# sta.tcl stops on an unconstrained port or endpoint and on an infinite slack, with one line each.
RESULTS=$results REPORTS=$work PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 \
    openroad -exit -no_init flow/sta.tcl > "$work/sta.log" 2>&1 \
    || { grep '^flow: ' "$work/sta.log" >&2 || true; echo "flow: timing failed, see $work/sta.log" >&2; exit 1; }
grep '^# ' "$work/sta.log"

# FIGURES
# A slack must read as a finite number of ns, so an INF or 1e30 that slipped past sta.tcl still fails.
slack='-?[0-9]{1,4}\.[0-9]{3}'
for name in setup_slack_ns hold_slack_ns; do
    grep -qE "^$name = $slack\$" "$work/sta.log" \
        || { echo "flow: no finite $name in $work/sta.log" >&2; exit 1; }
done
grep -E "^(setup|hold)_slack_ns = " "$work/sta.log"
antenna=$(sed -n 's/^antenna_violations = \([0-9]*\)$/\1/p' "$work/sta.log")
[ -n "$antenna" ] || { echo "flow: no antenna count in $work/sta.log" >&2; exit 1; }
grep -qE '^seq_power_uw = [0-9]+\.[0-9]$' "$work/sta.log" \
    || { echo "flow: no power in $work/sta.log" >&2; exit 1; }
routing=$(grep -c 'violation type' "$drc" || true)
echo "# routing DRC markers $routing, antenna violations $antenna"
echo "violations = $((routing + antenna))"
grep '^seq_power_uw = ' "$work/sta.log"
