# Transistor loop drifting after a supply ramp

## Failure

The first ten-cycle runs on transistors (`python3 -m model.loop cycles`, schematic, typical corner) started from supplies ramped over 2 ns. Before the reference started, the DCO ran at 3.18 to 3.29 GHz at the preset for 3.0130 GHz, and it was still falling by several MHz a nanosecond when the ten cycles began. The loop then saw a frequency error far larger than the phase step.

## Cause

Two nodes settle slowly from a cold start. vbn settles with a time constant of about 35 ns behind its 5 pF capacitor, and the reference loop of the fine DAC needs about 1 us: after the ramp, fine_gate stayed near 0 V and diode_drain rose by about 1.2 mV/ns toward its 0.96 V operating point, so the fine DAC gave no current. With the fine DAC as it was then, a DCO-only deck started from a ramp still ran 3% under its operating-point frequency after 200 ns. The whole top has no DC operating point of its own, because the divider latches and shifters defeat gmin and source stepping.

## Fix

The cycles bench now starts from preset node voltages. It takes the operating point of the bias, DCO and output buffer at the preset code from a DC deck of those blocks, and the state of the divider and detector after two divisions from a short divider run, and applies every circuit node with `.ic` at full supplies. Device-internal nodes are left to the solver. The DCO then runs within 250 ppm of its table frequency from the first nanoseconds.

The slow start of the fine DAC reference also matters for a real cold start, where the band search begins 32 reference cycles after reset.
