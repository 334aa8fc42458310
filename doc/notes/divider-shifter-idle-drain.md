# Idle steering drain and cascode VCE in the shifter

## Failure

In a hand-run transient of cmos_to_cml alone (typical corner, schematic), the emitter of the idle cascode, which is also the drain of the steering transistor that is off, drifted up to 1.59 V. With that gate at 0 V, the gate-drain voltage exceeded the 1.3 V allowed for sg13_lv devices. A later stress check of the whole divider, which takes the largest voltage across every device pair after power-up, found the idle cascodes at a VCE of 1.66 V to 1.8 V, over the 1.6 V allowed.

## Cause

An idle cascode carries no current, so its emitter follows the cascode bias less a VBE at leakage level, and nothing else sets the node. The first fix, a weak bleeder into the tail node, carried only about 0.1 uA and left the emitter too low for the VCE of the idle cascode with its collector at VCC.

## Fix

Each cascode emitter has a 0.15/14 um bleeder to VSS with its gate at VDD, about 1.7 uA. The cascode bias sits at two VBE plus 0.26 V above VSS (1.72 V), so the idle emitter settles near 1.04 V. The stress check then gave at most 1.26 V across any shifter MOS pair and 1.51 V of VCE after power-up. The bleeders lower both output levels by about 30 mV. The hand-run decks are not kept in the project.

The bleeders later moved to 0.15/8 um with their gates on vbn, because a gate on VDD let the ramp of VDD lift the idle emitters to 3.1 V (divider-shifter-ramp.md).
