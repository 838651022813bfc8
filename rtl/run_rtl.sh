#!/usr/bin/env bash
# Builds and runs the cal_ctrl testbenches. The d_cosim model (build/rtl/cal_ctrl.vvp) is the Makefile's,
# so that this bench never rewrites it under a transistor bench running beside it.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=$root/build/rtl
mkdir -p "$build"
cd "$root"

# Prints the single value of NAME in LOG. No line, two lines or a garbled value stop the bench.
figure() {
    local found
    found=$(grep -E "^$1 = " "$2" || true)
    if ! [[ $found =~ ^$1\ =\ ([0-9]+)$ ]]; then
        echo "rtl: $2 holds no single line '$1 = N'" >&2
        exit 1
    fi
    echo "${BASH_REMATCH[1]}"
}

# RESET TEST
iverilog -g2012 -Wall -o "$build/tb_cal_ctrl_reset.vvp" rtl/cal_ctrl.sv rtl/tb_cal_ctrl_reset.sv
vvp -n "$build/tb_cal_ctrl_reset.vvp" > "$build/reset.log"
unknown=$(figure unknown_outputs "$build/reset.log")
echo "unknown_outputs = $unknown"

# TABLE CASES
iverilog -g2012 -Wall -o "$build/tb_cal_ctrl.vvp" rtl/cal_ctrl.sv rtl/tb_cal_ctrl.sv
vvp -n "$build/tb_cal_ctrl.vvp" > "$build/climb.log"
table=$(figure failures "$build/climb.log")
grep '^FAIL' "$build/climb.log" || true
echo "table_failures = $table"

# MODEL CASES
# cal_ctrl in d_cosim against the model's envelope view, in ngspice
build/venv/bin/python -m blaze_rx.rtl_model | tee "$build/model.log"
model=$(figure model_failures "$build/model.log")

echo "failures = $((table + model))"
