# Detector offset at the slow corner

## Failure

The detector bench gave an offset of 5.4 ps at the slow corner, over the 5 ps allowed, while the typical and fast corners gave 0.47 ps and -1.5 ps (`signoff sim signoff/arubang.toml detector --corner slow`, schematic).

## Cause

The comparator clock path and the div_out path through the window latch have different gate loads and edge rates, so their delays do not scale alike over process, supply and temperature. The trim had been set at the typical corner alone, which left the slow corner outside the window and the spread of about 7 ps off centre.

## Fix

The third inverter of the comparator clock was widened from 0.95/1.9 um to 1.05/2.1 um, which moves the switching point 1.1 to 2.1 ps earlier, depending on the corner. The bench now gives:

| Corner | Offset (ps) | Hysteresis (ps) | Resolve (ns) | Decision errors |
|---|---|---|---|---|
| typ | -1.16 | -0.67 | 0.64 | 0 |
| slow | 3.28 | -0.73 | 0.96 | 0 |
| fast | -2.63 | -0.68 | 0.47 | 0 |
