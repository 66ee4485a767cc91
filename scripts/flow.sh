#!/usr/bin/env bash
# sar_ctrl through the stock OpenROAD flow, then timed at its slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:?give a run folder or set SIGNOFF_DIR}}")
case "$work/" in
  "$root"/build/*) ;;
  "$root"/* | "$(realpath "$FLOW_HOME")"/*)
    echo "flow.sh: run folder $work is inside the project's sources or the flow" >&2
    exit 1 ;;
esac
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"
cd "$work"

# Stock flow
export PROJECT_ROOT=$root
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/scripts/flow_config.mk" WORK_HOME="$work" \
    >flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# Slow with maximum wiring RC, fast with minimum, the Liberty as the flow had it
export CONTROLLER_SDC=$root/rtl/sar_ctrl.sdc
export TIMING_ODB=$work/results/sky130hd/sar_ctrl/base/6_final.odb
libs=$(make -s -f "$root/scripts/flow_config.mk" --eval 'corner_libs: ; @echo $(SLOW_LIB_FILES) $(FAST_LIB_FILES)' corner_libs)
read -r slow_lib fast_lib <<<"$libs"
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
for corner in "slow $slow_lib max 1" "fast $fast_lib min 0"; do
  read -r name lib rc antennas <<<"$corner"
  TIMING_LIB=$lib TIMING_RCX_RULES=$rules.$rc.calibre TIMING_SPEF=$work/sar_ctrl_$name.spef TIMING_ANTENNAS=$antennas \
    openroad -exit -no_init -no_splash -threads 1 "$root/scripts/flow_timing.tcl" >"timing_$name.log" 2>&1 || {
      tail -n 30 "timing_$name.log" >&2
      echo "flow.sh: timing at the $name corner failed" >&2
      exit 1
    }
done

python3 "$root/scripts/flow_report.py" "$work"
