#!/usr/bin/env bash
# Builds and runs the cal_ctrl testbenches. The d_cosim model (build/rtl/cal_ctrl.vvp) is the Makefile's,
# so that this bench never rewrites it under a transistor bench running beside it.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=$root/build/rtl
mkdir -p "$build"
cd "$root"

# RESET TEST
iverilog -g2012 -Wall -o "$build/tb_cal_ctrl_reset.vvp" rtl/cal_ctrl.sv rtl/tb_cal_ctrl_reset.sv
vvp -n "$build/tb_cal_ctrl_reset.vvp" > "$build/reset.log"
grep -E '^unknown_outputs = [0-9]+$' "$build/reset.log"

# CLIMB BENCH
iverilog -g2012 -Wall -o "$build/tb_cal_ctrl.vvp" rtl/cal_ctrl.sv rtl/tb_cal_ctrl.sv
vvp -n "$build/tb_cal_ctrl.vvp" > "$build/climb.log"
grep -E '^failures = [0-9]+$' "$build/climb.log"
