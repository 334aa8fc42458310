# Ring routes coupled to their own complement

## Failure

In the first layout of the DCO core, the p and n halves of every ring route ran on neighbouring Metal2 tracks 0.6 um apart, and the collector columns col_p and col_n of each stage were also 0.6 um apart. The extracted netlist gave 17.5 to 20.1 fF on out1_p..out3_n and 10.5 to 17.6 fF on col1_p..col3_n, where the floorplan estimate was 6.4 fF and 2.0 fF. The largest single term was the coupling between the two halves of one route (7.1 fF between out1_p and out1_n), and the differential swing doubles its effect.

## Cause

The three stages stand side by side, so each route spans one and a half stages (36 um), and every complementary pair of lines ran beside each other over its whole length.

## Fix

The six ring tracks are now 1.0 um apart and ordered out1_p, out2_n, out3_p, out1_n, out2_p, out3_n from the bottom, so no route runs beside its own complement. In each stage the output and input columns of p and n are 1.2 um apart and the collector columns 1.4 um. Moving the tracks to Metal4 did not lower the total, so they stay on Metal2. The extracted wiring capacitance is now:

| Net | Wiring capacitance |
|---|---|
| col1_p, col1_n, col2_p, col2_n | 8.3 to 9.1 fF |
| col3_p, col3_n (with the output followers) | 11.7, 12.5 fF |
| out1_p .. out3_n | 12.8 to 13.9 fF |
| ckv_p, ckv_n | 6.4, 5.6 fF |

Most of what remains belongs to the npn13G2 cells themselves, whose emitter strip on Metal2 lies over the base and collector strips on Metal1 (for example 2.2 fF from out1_p to the pair emitter of stage 2). Note that the ring is therefore slower than the estimate. In a hand-run ngspice deck of the core alone (not kept), at the typical corner, VCC = 2.5 V, 250 uA in tail and 20 fF on each of ckv_p and ckv_n, the core runs at 2.64 GHz from the extracted netlist, 2.88 GHz with the old estimated wire loads and 3.17 GHz from spice/dco_core.sp, which carries no wire load any more. Benches that need the real frequency must use the extracted netlist that `signoff extract` writes.
