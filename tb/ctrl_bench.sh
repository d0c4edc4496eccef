#!/usr/bin/env bash
# Control testbench and reset test in Icarus, on the RTL and on the routed netlist
set -euo pipefail
cd "$(dirname "$0")/.."

cells=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
model=model/misquad.sv
routed=${CTRL_ROUTED_NETLIST:-build/ctrl/misquad_ctrl.v}
work=${SIGNOFF_DIR:-build/ctrl_bench}

fail() {
  echo "ctrl_bench: $*" >&2
  exit 1
}

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -f "$cells/sky130_fd_sc_hd.v" ] && [ -f "$cells/primitives.v" ] || fail "no kit Verilog models under $cells"
[ -f "$routed" ] || fail "no routed netlist $routed, run make first"
mkdir -p "$work"

# Compile one netlist with one bench, run it, and pass on its report. The kit
# models are taken in their functional form, without power pins, and
# UNIT_DELAY is defined empty because only the sequential cells use it.
simulate() {
  local name=$1 top=$2 figure=$3
  shift 3
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s "$top" -o "$work/$name.vvp" \
      "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$@" > "$work/$name.compile.log" 2>&1 \
    || { grep -v "warning:" "$work/$name.compile.log" | tail -n 20 >&2; fail "$name does not compile"; }
  vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 \
    || { tail -n 20 "$work/$name.log" >&2; fail "$name stopped with an error"; }
  grep -Eq "^$figure = [0-9]+$" "$work/$name.log" || { tail -n 20 "$work/$name.log" >&2; fail "$name printed no $figure"; }
  echo "# $name"
  grep -E "^(FAIL|UNKNOWN|WRONG) |^[a-z0-9_]+ = " "$work/$name.log"
}

simulate bench_rtl misquad_ctrl_tb failures rtl/misquad_ctrl.sv "$model" tb/misquad_ctrl_tb.sv
simulate bench_routed misquad_ctrl_tb failures "$routed" "$model" tb/misquad_ctrl_tb.sv
simulate reset_rtl misquad_ctrl_reset unknown_outputs rtl/misquad_ctrl.sv tb/misquad_ctrl_reset.sv
simulate reset_routed misquad_ctrl_reset unknown_outputs "$routed" tb/misquad_ctrl_reset.sv
