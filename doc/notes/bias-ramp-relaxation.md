# Bias relaxed during the slow supply ramp

## Failure

On the 10 us supply ramp of the bias bench, vbn jumped back and forth between 0.84 and 0.96 V while VCC passed 1.7 to 1.9 V, and ngspice stopped with a time step too small at 7.6 us.

## Cause

The Miller capacitors returned from the second-stage collectors. At low VCC the second stage was starved, so the capacitor coupled amp1_out straight to the follower base without inversion. Together with the inverting first stage this closed a positive loop, and the bias relaxed until the supply was high enough for the second stage to take over.

## Fix

The capacitors now return from the follower outputs (vbn and follow_ref). Those nodes are held by a follower and by the 5 pF vbn capacitor, so amp1_out can no longer drive the loop forward through them. Both ramps now start cleanly, and the output impedance peak fell from 276 to about 87 ohm.
