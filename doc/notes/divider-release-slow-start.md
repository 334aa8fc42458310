# Release deck stopped at the slow corner

## Failure

At the slow corner the release deck of the model bench (divider at ratio 24 from a 3.013 GHz ckv source, run_in loaded at a ref_clk edge) stopped at 1.18 ns with a time step too small in xqreplica of bias_ptat. The bench therefore wrote no parameters at slow.

## Cause

The deck ramped VCC of the CML cells from zero over 2 ns, while the bias had a steady supply and the ckv source sat at CML levels below the full VCC from the start. This is the start-up that stopped the divider bench at slow (divider-slow-start.md).

## Fix

VCC is steady for the bias, the CML cells and the ckv source, and only VDD ramps from zero. The deck then runs at every corner.

| Corner (model bench, schematic) | Release error |
|---|---|
| typ | -0.77 DCO cycles |
| fast | -1.49 DCO cycles |
| slow | 2.12 DCO cycles |

Note that the release error moved by two DCO cycles with this change, from 1.22 to -0.77 at typ and from 0.51 to -1.49 at fast, although run_in rises 4.5 ns and the loading edge 8.4 ns after the ramp has ended. The hold therefore does not set the whole state of the divider, and the first division after a release depends on the state in which the divider entered the hold. The model takes one release error a corner and sees only one of these values. The cause within the divider was not investigated.
