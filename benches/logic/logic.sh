#!/bin/sh
# ------------------------------------------------------------------------------
# logic.sh: controller testbench and reset test in Icarus
# ------------------------------------------------------------------------------

set -eu

root=$(pwd)
rtl="$root/rtl/nanbgr_testctl.sv"
bench="$root/benches/logic"
cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

# Compile
# The testbench comes first, so its timescale reaches the model and the RTL.
iverilog -g2012 -o testctl.vvp \
    "$bench/tb_nanbgr_testctl.sv" "$bench/nanbgr_testmux_model.sv" "$rtl"
iverilog -g2012 -o reset.vvp \
    "$bench/tb_nanbgr_testctl_reset.sv" "$rtl"

# Run
vvp -n testctl.vvp > testctl.log
vvp -n reset.vvp > reset.log

# Figures
# Each must be printed exactly once, as the last act of its testbench.
figure() {
    name=$1
    log=$2
    count=$(grep -c "^$name = [0-9][0-9]*\$" "$log" || true)
    if [ "$count" != 1 ]; then
        echo "logic: $log holds $count lines '$name = N'" >&2
        exit 1
    fi
    grep "FAIL\|^[0-9 ]*tsel" "$log" | head -n 20 >&2 || true
    grep "^$name = " "$log"
}

figure failures testctl.log
figure reset_unknowns reset.log
