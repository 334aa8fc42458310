#!/bin/sh
# Control logic testbench

set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Compile the closed loops with the logic
echo "ctrl_tb: compiling with iverilog"
iverilog -g2012 -o "$work/ctrl_tb.vvp" "$root/tests/rtl/ctrl_tb.sv" "$root/tests/rtl/loop_case.sv" "$root"/rtl/*.sv

# Run and judge the closing line
vvp -n "$work/ctrl_tb.vvp" | tee "$work/ctrl_tb.log"
tail -n 1 "$work/ctrl_tb.log" | grep -Eq '^[0-9]+ passed, 0 failed$'
