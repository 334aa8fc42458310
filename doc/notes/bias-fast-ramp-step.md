# Time step failure on the fast supply ramp

## Failure

One of 20 mismatch samples of the bias bench (seed 2) stopped on the 0.1 us ramp with a time step too small at 101 ns, in the replica transistor.

## Cause

The transient ran with the default maximum step of 40 ns, so the large-signal settling of the loop near the end of the ramp was taken in steps too coarse for the HBT model to converge.

## Fix

The bench limits the step to 0.5 ns on the fast ramp and 5 ns on the slow one. All 20 samples then run, and the failing seed settles 0.088 us after the ramp like the others.
