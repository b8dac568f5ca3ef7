#!/bin/bash
# ------------------------------------------------------------------
# run_flow.sh  RTL to routed layout of tdc_ctrl
# ------------------------------------------------------------------

set -euo pipefail

fail() {
    echo "run_flow.sh: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
results=$work/results/sky130hd/tdc_ctrl/base
logs=$work/logs/sky130hd/tdc_ctrl/base

settings() {
    make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" "print-$1" | sed -n "s/^$1: //p"
}

# Fresh run folder
# The flow's make does not see changed settings, so every run starts empty.
rm -rf "$work"
mkdir -p "$work"

# Flow
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" NUM_CORES=1 \
        > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi

# Slack at each corner, one Liberty at a time
for name in slow fast; do
    libs=$(settings "${name^^}_LIB_FILES")
    [ -n "$libs" ] || fail "the flow settings give no ${name^^}_LIB_FILES"
    RESULTS_DIR=$results \
    CORNER_NAME=$name \
    CORNER_LIBS=$libs \
    CORNER_JSON=$work/timing_$name.json \
    FLOW_SDC=$root/flow/constraint.sdc \
    DRIVANE_ROOT=$root \
        openroad -no_init -no_splash -exit -threads 1 "$root/flow/corner_timing.tcl" \
        > "$work/timing_$name.log" 2>&1 \
        || fail "timing at the $name corner failed, see $work/timing_$name.log"
done

# Figures
python3 "$root/flow/flow_figures.py" \
    --route "$logs/5_2_route.json" \
    --final "$logs/6_report.json" \
    --corner "$work/timing_slow.json" \
    --corner "$work/timing_fast.json"

# Run time
# times gives the CPU time of every finished child on its second line.
times > "$work/times.txt"
echo "flow_wall_s = $SECONDS"
sed -n 2p "$work/times.txt" | sed -E 's/([0-9]+)m([0-9.]+)s/\1 \2/g' \
    | awk '{printf "flow_cpu_s = %.0f\n", 60*($1 + $3) + $2 + $4}'
