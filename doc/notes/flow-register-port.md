# Register port slower than its host budget

## Failure

At the slow corner the register writes miss by up to 3.25 ns (`u_bin_regs.integral[49]` from `reg_wdata[1]`) and the read data by up to 2.84 ns (`reg_rdata[2]`), after global routing in the stock flow (global-route database of a run of `flow/run_flow.py` at 50% utilization, timed with placement parasitics). 862 of the failing endpoints there were in `bin_regs`.

## Cause

The SDC takes the host's registers to be on the rising edge of clk_ref, with a quarter period (2 ns) for the host on each side. The logic writes on the falling edge, so a write has only 2 ns from the port to the registers, and that includes the address decode and the enable fanout to eight bins. The read data is a combinational select over the eight bins and the status, which must reach the port within 2 ns of the falling edge, or within 4 ns of a new address.

## Fix

The RTL is not changed yet, and the architecture does not give the host's timing. If the host drives the port from the falling edge of clk_ref, a write gets a whole period. Registering `reg_rdata` on the falling edge gives the read path a whole period, at the cost of one cycle of read latency. Which one applies must be settled with the host side.

## Bench

`python3 flow/run_flow.py`, global-route database of the logic, slow corner with the 5% derate.
