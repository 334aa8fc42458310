# Bin pointer fanout in synthesis timing

## Failure

With the trim stored in the bins, `make synth-timing` gave a worst setup slack of -1.278 ns at the slow corner, against +0.847 ns on the RTL before the change. Every failing path ran from `u_bin_regs.pointer[0]` through the pointed bin's num and den, the 16-bit order check and the write accept into the valid flags (worst `u_bin_regs.valid[0]`), the stale flag, the refused flag and the clock-gate enables of num and den (-0.68 ns).

## Cause

Yosys and ABC now map every 8-to-1 select of the pointed bin onto mux4 cells, so `pointer[0]` drives 129 inputs instead of 47, and its flip-flop output alone takes 4.27 ns at slow in a netlist with ideal clocks and no buffering (1.20 ns before). The logic behind it is the same as before. ABC cannot buffer a flip-flop output, and the synthesis script does not buffer large nets, as it does not for the reset tree.

## Fix

None in the RTL. A second copy of the pointer for the read selects was merged back into the first by synthesis and gave -1.518 ns. The stock flow buffers the net in its design repair. In the routed layout the paths through the pointer have 1.01 ns of slack at slow and the valid flags 0.90 ns, and the worst setup slack of the whole logic is 0.114 ns at a DCO code output, as before the change.

## Runs

`make synth-timing OUT=local_runs/synth_timing`, slow and fast cells, ideal clocks, before and after the change. `NUM_CORES=2 python3 flow/run_flow.py` on a frozen copy of the working tree, routed layout, slow corner with the 5% derate, and an OpenROAD session on its `6_final.odb` and `6_final.spef` for the paths through the pointer and into the valid flags.
