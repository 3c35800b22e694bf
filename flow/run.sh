#!/usr/bin/env bash
# Calibration logic flow

set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_DIR" >&2
  exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi

if [ ! -f "${PDK_ROOT:-}/ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.max.magic.rules" ]; then
  echo "flow: PDK_ROOT does not hold the ihp-sg13g2 extraction rules" >&2
  exit 1
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "$1")
platform_dir=$FLOW_HOME/platforms/ihp-sg13g2
rcx_dir=$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx
results=$work/results/ihp-sg13g2/calibration/base

# Start from an empty work folder
# Refuse a folder that holds the flow itself, because it is emptied.
if [ "$work" = / ] || [[ "$flow_dir/" == "$work"/* ]]; then
  echo "flow: $work holds the flow scripts and can't be the work folder" >&2
  exit 2
fi
rm -rf "$work"
mkdir -p "$work"

# Run the stock stages one at a time
orfs=(make -C "$FLOW_HOME" --no-print-directory
  DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" FLOW_VARIANT=base
  NUM_CORES="${NUM_CORES:-4}")
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  start=$SECONDS
  if ! "${orfs[@]}" "$stage" >> "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "flow: stage $stage failed, see $work/flow.log" >&2
    exit 1
  fi
  echo "flow: $stage done in $((SECONDS - start)) s"
done

# Time the routed design at each corner, one corner a session
# The slow corner takes the kit's maximum wiring R and C, the fast one its minimum.
declare -A liberty=(
  [slow]=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib)
declare -A rc_rules=(
  [slow]=$rcx_dir/ihp-sg13g2.max.magic.rules
  [fast]=$rcx_dir/ihp-sg13g2.min.magic.rules)
for corner in slow fast; do
  echo "flow: timing at $corner"
  if ! FLOW_RESULTS=$results FLOW_SDC=$flow_dir/constraint.sdc FLOW_CORNER=$corner \
      FLOW_LIBERTY=${liberty[$corner]} FLOW_RCX_RULES=${rc_rules[$corner]} FLOW_REPORT=$work/timing_$corner.txt \
      openroad -no_init -no_splash -exit -threads "${NUM_CORES:-4}" "$flow_dir/sta.tcl" \
      > "$work/timing_$corner.log" 2>&1; then
    tail -n 20 "$work/timing_$corner.log" >&2
    echo "flow: timing at $corner failed, see $work/timing_$corner.log" >&2
    exit 1
  fi
done
echo "flow: done"
