#!/usr/bin/env bash
# Route misquad_ctrl with the stock OpenROAD flow, write its CDL and print its sign-off figures
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/ctrl_flow
results=$work/results/sky130hd/misquad_ctrl/base
logs=$work/logs/sky130hd/misquad_ctrl/base

fail() {
  echo "ctrl_flow: $*" >&2
  exit 1
}

[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# flow
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/ctrl_config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" TMPDIR=/tmp all "$results/6_final.cdl" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed, log in $work/flow.log"
fi
for file in 6_final.odb 6_final.v 6_final.cdl; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# slack, one library corner at a time
for corner in slow fast; do
  case $corner in
    slow) lib=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) lib=$lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib ;;
  esac
  RESULTS=$results LIB_FILE=$lib CORNER=$corner FIGURES=$work/figures_$corner.txt \
    openroad -no_init -no_splash -exit flow/ctrl_report.tcl > "$work/report_$corner.log" 2>&1 \
    || { tail -n 20 "$work/report_$corner.log" >&2; fail "timing report failed at $corner"; }
done

# figures
python3 scripts/ctrl_flow_figures.py --slow "$work/figures_slow.txt" --fast "$work/figures_fast.txt" \
  --route "$logs/5_2_route.json"
