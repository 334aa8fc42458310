# Fine DAC code edges disturbed its own gate

## Failure

In a scratch transient at band 16, a step of the fine code from 0 to 1023 moved the ring by 425 MHz instead of about 190 MHz, and the step back to 0 pulled it down to 1.1 GHz for several nanoseconds. A single MSB cell switching on moved the shared gate of the DAC sources (fine_gate) by 0.57 mV, which changes every active source by about 2%.

## Cause

The first cells had a plain nmos switch at the bottom of each source, and fine_gate was held only by a diode of 1 uA, about 30 kohm. Every code edge moved the node between switch and source by up to 0.85 V, and that charge reached fine_gate through the source overlap capacitance. The diode needed microseconds to remove it. A second loop, with a follower on fine_gate but no dominant pole, was unstable.

## Fix

Each cell now steers its current between `tail` and a dump device into VDD whose gate sits on vbn, about 0.2 V below a code high. The source never stops and its drain moves by only that 0.2 V, so one MSB edge moves fine_gate by 0.14 mV. fine_gate is driven by a follower at about 200 uA (see dco-follower-avalanche.md), and a 0.5 pF capacitor on the diode drain is the dominant pole of the diode loop. A full-scale step now reaches 0.2% of its final frequency in 3.7 ns.

## Later change

The dump device's gate is no longer on vbn. It is driven by the inverse of the code, so both switch gates swing between 0 and VDD and the source's drain moves by only a few millivolts at a code edge (dco-fine-step-asymmetry.md). With much less charge reaching fine_gate, the follower now runs at about 50 uA (xrgate about 3.5 kohm, about 400 ohm at fine_gate), which keeps its base current under 3% of the diode current (dco-fine-full-scale.md).
