#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, then its figures; "run.sh 32" takes humtrim32's sequencer
set -euo pipefail

words=${1:-16}
case $words in
    16) design=humtrim_seq; folder=flow ;;
    32) design=humtrim_seq32; folder=flow32 ;;
    *) echo "usage: $0 [16|32]" >&2; exit 2 ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/$folder
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

flow=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
export HUMTRIM_ROOT=$root HUMTRIM_WORDS=$words

rm -rf "$work"
mkdir -p "$work"

"${flow[@]}" finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; echo "flow failed" >&2; exit 1; }

# One Liberty corner a session, because with both loaded the forwarded clock's
# latency mixes them.
for corner in slow fast; do
    HUMTRIM_CORNER=$corner HUMTRIM_SDC=$root/flow/constraint.sdc HUMTRIM_REPORT=$work/timing_$corner.rpt \
        HUMTRIM_GATE_REPORT=$work/clock_gate_$corner.rpt \
        "${flow[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=timing_$corner \
        > "$work/timing_$corner.log" 2>&1 || { tail -20 "$work/timing_$corner.log" >&2; echo "$corner timing failed" >&2; exit 1; }
done

python3 "$root/tools/flow_report.py" --route-log "$work/logs/sky130hd/$design/base/5_2_route.log" \
    "$work/timing_slow.rpt" "$work/timing_fast.rpt"
