# Time step too small in the modulus shifter tail at 5.0 GHz

## Failure

With the DCO output stage driving cell 1, the 5.0 GHz part of the divider bench at 100 steps a cycle stopped at 16.4 ns with a time step too small in xdiv.xshiftmod.xqtail (typical corner, build/sim/divider-new1-typ and a hand-run copy of that deck). Only four div_out edges were found. The same stop, at 12.4 ns, came back when the reference clock had an edge there (build/sim/divider-new3-typ).

## Cause

The cause was not traced. The failure moves with the time grid, as the cell 1 latch failure in divider-slow-start.md did. A likely mechanism is the steering pair of cmos_to_cml. Its second gate is driven through an inverter, so when the input falls both gates are low for an inverter delay, and the tail device of the modulus shifter saturates for that moment. Newton can fail when a breakpoint or a short step falls on it.

## Fix

The 5.0 GHz part takes 50 steps a cycle, and the reference clock keeps its 125 MHz edges at 2.4 ns, 10.4 ns and on. It then ran clean at typ, slow and fast. If the mechanism holds, a steering pair that makes before it breaks, or a small bleed current into the tail node, would keep the tail out of saturation. Neither was tried.
