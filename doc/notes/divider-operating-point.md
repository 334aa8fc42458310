# Divider operating point at full supply

## Failure

A hand-run transient of the whole divider with bias_ptat and the window latch, with VCC and VDD at their full values from the start, failed its operating point. Gmin stepping and source stepping both failed, and the transient fallback failed or succeeded depending on the stop time.

## Cause

The divider holds many bistable loops, the CML hold pairs and the CMOS latches, together with the feedback loop of the bias. From a start with every supply at its full value, Newton has no good first guess for any of them.

## Fix

The divider bench ramps the supplies of the divider and its load from 0 V over 2 ns and drives the ckv stand-in from its own ramped VCC. The bias keeps a steady supply (see divider-shifter-startup.md). The operating point at 0 V is trivial, and the latches settle into some state during the ramp. The run of run_in low before the release then presets the CMOS cell, and the first division after the release is judged from a known state.

The VCC ramp was dropped later, because it left the unit sources saturated while the bias was already up (see divider-slow-start.md). Only VDD ramps now.
