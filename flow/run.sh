#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
: "${FLOW_HOME:?flow: FLOW_HOME is not set}" "${PDK_ROOT:?flow: PDK_ROOT is not set}"
if [ -n "${1:-}" ]; then work=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then work=$SIGNOFF_DIR/flow
else work=build/flow
fi
work=$(realpath -m "$work")
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

for file in "$FLOW_HOME/Makefile" flow/config.mk flow/merilo_ctrl.sdc "$lib/sky130_fd_sc_hd__ss_100C_1v60.lib" \
            "$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"; do
  [ -f "$file" ] || { echo "flow: missing $file" >&2; exit 1; }
done
# The run folder is emptied first, so it must be one of the project's build folders.
case "$work" in
  "$root"/build/*|"${SIGNOFF_DIR:-$root/build}"/*) ;;
  *) echo "flow: $work is not under build/ or the bench's folder" >&2; exit 1 ;;
esac

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" MERILO_ROOT="$root" \
     NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s" >&2

results=$work/results/sky130hd/merilo_ctrl/base
route_log=$work/logs/sky130hd/merilo_ctrl/base/5_2_route.log
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$route_log"; do
  [ -f "$file" ] || { echo "flow: missing $file" >&2; exit 1; }
done

# VIOLATIONS AFTER DETAILED ROUTING
# The router's last count and the antenna check that follows it, both in its log.
routing=$(sed -n -E 's/^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.$/\1/p' "$route_log" | tail -n 1)
antenna=$(sed -n -E 's/^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$/\1/p' "$route_log" | tail -n 1)
[ -n "$routing" ] || { echo "flow: no routing violation count in $route_log" >&2; exit 1; }
[ -n "$antenna" ] || { echo "flow: no antenna violation count in $route_log" >&2; exit 1; }
echo "violations = $(( routing + antenna ))"

# SLACK, ONE LIBRARY AT A TIME
for corner in slow fast; do
  [ "$corner" = slow ] && liberty=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib || liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
  if ! FLOW_RESULTS=$results FLOW_LIBERTY=$liberty FLOW_SDC=$root/flow/merilo_ctrl.sdc FLOW_CORNER=$corner \
       openroad -no_init -no_splash -exit -threads 2 flow/slack.tcl > "$work/slack_$corner.log" 2>&1; then
    cat "$work/slack_$corner.log" >&2
    echo "flow: timing at the $corner corner failed" >&2
    exit 1
  fi
  for name in setup hold; do
    line=$(grep -E "^${name}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$work/slack_$corner.log") \
      || { echo "flow: no $name slack at the $corner corner" >&2; exit 1; }
    echo "$line"
  done
done

# SIZE, FOR THE RECORD
sed -n -E 's/^size: (.*)$/flow: \1/p' "$work/slack_slow.log" >&2
