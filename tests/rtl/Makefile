# Control logic testbench

.PHONY: all

all:
	sh run_ctrl_tb.sh
