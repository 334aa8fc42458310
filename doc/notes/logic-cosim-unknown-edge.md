# Double clock edges through adc_bridge

## Failure

In a d_cosim run, the Verilog side sometimes saw two rising edges of its clock 10 ps apart for one analog edge, so a counter advanced twice in one cycle. The double edges appeared on some cycles and not on others.

## Cause

An `adc_bridge` with `in_low=0.4` and `in_high=0.8` puts out an unknown state while the input is between the two levels. When a time point falls inside that band, Verilog sees 0 to x and then x to 1, and both count as a rising edge.

## Fix

Give every `adc_bridge` that feeds co-simulated logic a single threshold (`in_low=0.6 in_high=0.6` for 1.2 V signals), so no unknown state is produced. With that change the counter advanced exactly once a cycle over 125 cycles.

## Bench

The scratch Johnson-counter deck named in logic-cosim-port-width.md showed the double edges with separate thresholds and none with a single threshold. It is not kept in the project.
