# Floating stack nodes in the CMOS cell

## Failure

The stress check of the divider bench found two lv devices of mmd_cmos_cell over the 1.3 V allowed across a terminal pair, both from drain to source and both in the swallow latch. The check is the deck that `signoff sim` writes for the divider bench, run by hand with every node saved (schematic), and it takes the largest voltage over the operating point and both parts.

| Point | xnd4p | xpm4a |
|---|---|---|
| typ | 1.39 V | 1.25 V |
| slow | 1.31 V | 1.18 V |
| fast | 1.45 V | 1.32 V |
| fast_hot_low | 1.27 V | 1.30 V |
| slow_cold, stand-in drive | 1.35 V | 1.18 V |

The runs are listed in divider-stress-check.md.

## Cause

Both devices sit in a series stack whose middle node floats while both devices of the stack are off.

| Device | Stack | Event |
|---|---|---|
| xnd4p | pull-down of d4_b, xnd4p (gate p) on top of xnd4m (gate mo_int) | mo_int falls while p is low, and its gate charge pulls d4_mid below VSS |
| xpm4a | pull-up of s, xpm4a (gate x4) under xpm4b (gate hold) | hold rises while x4 is high, when the divider is held, and its gate charge lifts m4_mid above VDD, where it stays until x4 falls |

Swapping the devices of a stack only moves the event to the other input. The pull-down then floats when p falls while mo_int is low.

## Fix

The swallow input is now a pass gate. A high p passes mo_b, which is the complement of mo_int and already drives the modulus shifter, and a low p pulls d4_b up through a pmos. d4_b is always driven, and no stack node is left. The stress check at typ and fast found no voltage over 1.3 V on the new devices, and the divider rows met at typ, slow, fast and at the 105 °C crossing points with it (divider-bench-cpu.md).

## Status

The pull-up stack of the swallow latch output is not changed, and xpm4a still reaches 1.32 V at fast. A fix must keep s low while the divider is held, for example by moving the hold function to a device that forces x4 high, and it changes the preset of the cell, so it needs the release runs as well as the divider rows.
