# DCO calibration off at the fast corner

## Failure

At the fast corner the model bench read every table point 775 ppm away from the transients measured near the targets. The table comes from each code's supply current through a map of calibration transients, and the targets' own transients disagreed with that map by a uniform -775 ppm, against 68 ppm at typ.

## Cause

The calibration transients took their time step and length from the fixture's frequency guess, a line in band and fine code that runs about 15% slow at the fast corner. They therefore ran at about 43 steps a cycle and for about 15% more cycles than the target transients, which were sized from the map. The reading of a transient depends on how it is sized by more than the accuracy that the map needs, and not smoothly. Band 0 at fine 0 read these frequencies at typ:

| Steps of its own cycle | Reading |
|---|---|
| 49.8 | 1.95749 GHz |
| 50.0 | 1.96284 GHz |
| 50.8 | 1.95760 GHz |

The first two come from the current deck, the third from the earlier one with Sparse 1.3 and plain code sources. The likely reason is that the window of the last four cycles falls at a different point of the ring's slow frequency ripple after its start kick (dco-fine-step-asymmetry.md) whenever the length in cycles changes. This was not checked further. Every transient that feeds one map must therefore run for the same number of its own cycles, at the same number of steps each.

## Fix

The bench now measures in two stages. A short transient at each calibration point (six cycles at 50 steps of the guessed cycle) gives a rough frequency, and the rough map from those points picks the codes near the targets. The second stage runs the calibration points again and the points near the targets, each at 50 steps of its rough cycle, and the table's map is built from these ten transients. The targets then lie within 50 ppm of the calibration map at every corner:

| Corner (model bench, schematic) | Targets from the calibration map |
|---|---|
| typ | 44 to 49 ppm |
| fast | 27 to 34 ppm |
| slow | 19 to 28 ppm |

The spread in the table above is also the uncertainty of every absolute frequency of the tables, about 0.3%, which is about 50 fine codes.
