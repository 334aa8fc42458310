# Fine DAC checked by its DC weights

## Failure

The dco bench judged the fine DAC by comparing the ring frequency at fine codes 0, 16, 512, 1008 and 1023 of band 16, each read over two periods. Those steps are 15 and 16 LSB (about 0.09% of 3 GHz), which is the size of the start-up ripple of a two-period read, so the check could flag a good DAC. It never switched a binary cell alone, so a dead or miscounted binary cell passed.

## Cause

A frequency read after a code step carries the ring's settling and the time step's error, both of the order of 0.1%, while one binary LSB moves the ring by about 0.006%. The frequency is the wrong quantity for a per-cell check.

## Fix

The dac bench (`benches/dac.sp`, written by `benches/gen/dac_deck.py`) simulates the extracted `dco_fine` alone, with its vbn from the bias cell and tail held by a source. One DC sweep turns every code line off, then each line alone, then every line, and reads the current into tail. The LSB is the full-scale current over 1023. Each line's weight in LSB is compared with its design weight (16 for an MSB line, 1, 2, 4 and 8 for the binary bits). The sweep runs twice, with tail at 0.94 V and 1.12 V, which are the ends of the tail voltage over the bands at the typical corner (operating points of the dco bench, band 31 and band 0).

A line whose weight is more than 0.25 LSB from its design weight at either tail voltage is a fault, and the bench echoes its name and weight. `dac_faults` counts the faulty lines. A sweep that does not run leaves no figure, so the row fails. One source unit is 1 LSB, so a cell with a unit too many or too few, or a dead cell, is at least 0.75 LSB beyond the tolerance. The drawn cells stay within 0.18 LSB at every corner and crossing. The binary cells come out slightly heavy, because their smaller current through the same steering switch leaves their mid nodes higher. The bench also prints the worst differential nonlinearity over the binary steps and the 63 carries, taken from the measured weights, and the full scale in coarse units against one band unit at the same tail voltage (dco-fine-full-scale.md).

| Corner | dac_faults | dac_worst_lsb | dac_dnl_lsb | dac_lsb_na | dac_full_scale_units |
|---|---|---|---|---|---|
| typ | 0 | 0.132 | 0.388 | 20.03 | 2.993 |
| slow | 0 | 0.173 | 0.508 | 22.40 | 2.941 |
| fast | 0 | 0.103 | 0.302 | 19.06 | 3.037 |

These come from `signoff sim signoff/arubang.toml dac --corner CORNER` (extracted layout of dco_fine, schematic of bias_ptat), with the redrawn cell of dco-fine-step-asymmetry.md. The first drawn cell gave a worst weight error of 0.069, 0.095 and 0.057 LSB.

`tests/cases/fine_binary_weight.patch` draws and netlists the lsb3 cell with 7 source units instead of 8. With the patch applied to a copy of the project, `make gds extracted` and the same command at typ gave `dac_faults = 1`, lsb3 at 7.142 LSB (tail 0.94 V) and 7.140 LSB (tail 1.12 V) against 8, and `dac_dnl_lsb = 1.115`, because the step from code 7 to 8 of every MSB segment goes the wrong way.
