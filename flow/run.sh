#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export CAL_SAR_SDC=$root/flow/cal_sar.sdc

# The flow's make skips steps whose outputs look current, so every run starts empty.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# KLayout and Yosys keep state under HOME, and Qt, drawing the final report's pictures, makes a
# runtime folder in /tmp. Both are pointed into the work folder to keep every output there.
export HOME=$work/home XDG_RUNTIME_DIR=$work/runtime
mkdir -p "$HOME"
mkdir -m 700 "$XDG_RUNTIME_DIR"

# FLOW
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow seconds: $(( $(date +%s) - start ))" >> flow.log

# SLACK AT EACH CORNER
results=$work/results/ihp-sg13g2/cal_sar/base
for corner in slow fast; do
    case $corner in
        slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! CORNER=$corner CORNER_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/$lib RESULTS=$results \
            openroad -no_init -no_splash -exit -threads 2 "$root/flow/slack.tcl" \
            > "slack_$corner.log" 2>&1; then
        tail -n 40 "slack_$corner.log" >&2
        echo "timing at the $corner corner failed, see $work/slack_$corner.log" >&2
        exit 1
    fi
done
