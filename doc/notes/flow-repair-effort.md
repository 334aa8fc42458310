# Flow repair running past CI time

## Failure

The first run of `flow/run_flow.py` (3 cores) spent over five minutes in the timing repair after clock tree synthesis without moving the worst slack (-4.23 ns on `u_dsm2.err_1[16]`). A second run (2 cores) then spent over 20 minutes in the repair after global routing, 1,400 iterations that left the worst slack at -5.78 ns. Both were stopped, far past the 20 minutes that CI allows the script.

## Cause

After placement 1,224 endpoints failed setup, most of them by several nanoseconds (see the flow notes on the loop filter, the modulator, the register port and the search target). With the flow's default `TNS_END_PERCENT` of 100 the repair works through every one of them, and the last gasp pass adds more passes at the end. After global routing every move is rerouted incrementally, which makes each one slow.

## Fix

`config.mk` sets `TNS_END_PERCENT = 5` and `SKIP_LAST_GASP = 1`, and `pre_grt.tcl` caps the repair after global routing at 200 iterations. The repair after the clock tree then took 85 to 440 s and the one after global routing 76 to 126 s. The worst slack is set by the RTL, so the lighter repair moves it by well under the misses. The limits should be lifted once the RTL meets timing.

## Bench

`python3 flow/run_flow.py`, routed layout of the logic.
