# First-stage tail near saturation

## Failure

One of 20 mismatch samples of the buffer bench (seed 16) stopped with a time step too small at 6.56 ns, in the first-stage tail transistor of the bias. The bias itself was quiet, with 0.8 mV of ripple on vbn.

## Cause

The first-stage tail was an npn from vbn. Its emitter sits one VBE below vbn and its collector one VBE below the core collectors, which left it 0.4 V of VCE and 0.35 V of forward base-collector bias in that sample. The HBT model then failed to converge at a clock edge.

## Fix

The first-stage tail is now a 37 kohm rppd to VSS, which needs no headroom. The start-up path does not depend on it, because the second-stage tail still hangs from vbn and holds drive at VCC while vbn is low. All 20 samples of both benches now run.
