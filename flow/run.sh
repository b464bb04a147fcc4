#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/encoder/base
reports=$work/reports/ihp-sg13g2/encoder/base
logs=$work/logs/ihp-sg13g2/encoder/base

for tool in openroad yosys klayout; do
  command -v $tool >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

# STOCK FLOW
# Every run starts from an empty work folder, so no stale stage is reused.
rm -rf "$work" && mkdir -p "$work"
start=$(date +%s)
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 finish) >"$work/make.log" 2>&1 \
  || { tail -20 "$work/make.log" >&2; echo "flow: ORFS failed, see $work/make.log" >&2; exit 1; }
echo "flow: ORFS took $(( $(date +%s) - start )) s" >&2

export FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef FLOW_SDC=$root/flow/encoder.sdc

# TIMING, ONE CORNER A SESSION
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  CORNER_LIBERTY=$liberty openroad -exit -no_init -threads 2 flow/timing.tcl >"$work/timing_$corner.log" 2>&1 \
    || { echo "flow: timing at $corner failed, see $work/timing_$corner.log" >&2; exit 1; }
done

# POWER AT TYPICAL
python3 -m sirocco.flow activity >"$work/activity.tcl"
ACTIVITY_TCL=$work/activity.tcl TYPICAL_LIBERTY=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
  openroad -exit -no_init -threads 2 flow/power.tcl >"$work/power.log" 2>&1 \
  || { echo "flow: power failed, see $work/power.log" >&2; exit 1; }

grep '^therm_path = ' "$work/timing_slow.log" | sed 's/^therm_path = /flow: latest therm arrival at slow set by /' >&2 || true
python3 -m sirocco.flow figures --timing "$work/timing_slow.log" "$work/timing_fast.log" \
  --therm-timing "$work/timing_slow.log" --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --power "$work/power.log"
