# Fine DAC checked by its DC weights

## Failure

The dco bench judged the fine DAC by comparing the ring frequency at fine codes 0, 16, 512, 1008 and 1023 of band 16, each read over two periods. Those steps are 15 and 16 LSB (about 0.09% of 3 GHz), which is the size of the start-up ripple of a two-period read, so the check could flag a good DAC. It never switched a binary cell alone, so a dead or miscounted binary cell passed.

## Cause

A frequency read after a code step carries the ring's settling and the time step's error, both of the order of 0.1%, while one binary LSB moves the ring by about 0.006%. The frequency is the wrong quantity for a per-cell check.

## Fix

The dac bench (`benches/dac.sp`, written by `benches/gen/dac_deck.py`) simulates the extracted `dco_fine` alone, with its vbn from the bias cell and tail held by a source. One DC sweep turns every code line off, then each line alone, then every line, and reads the current into tail. The LSB is the full-scale current over 1023. Each line's weight in LSB is compared with its design weight (16 for an MSB line, 1, 2, 4 and 8 for the binary bits). The sweep runs twice, with tail at 0.94 V and 1.12 V, which are the ends of the tail voltage over the bands at the typical corner (operating points of the dco bench, band 31 and band 0).

A line whose weight is more than 0.25 LSB from its design weight at either tail voltage is a fault, and the bench echoes its name and weight. `dac_faults` counts the faulty lines. A sweep that does not run leaves no figure, so the row fails. One source unit is 1 LSB, so a cell with a unit too many or too few, or a dead cell, is at least 0.75 LSB beyond the tolerance. The drawn cells stay within 0.1 LSB at every corner. The binary cells come out slightly heavy, because their smaller current through the same minimum steering switch leaves their mid nodes higher. The bench also prints the worst differential nonlinearity over the binary steps and the 63 carries, taken from the measured weights.

| Corner | dac_faults | dac_worst_lsb | dac_dnl_lsb | dac_lsb_na | CPU |
|---|---|---|---|---|---|
| typ | 0 | 0.069 | 0.218 | 19.47 | 3.3 s |
| slow | 0 | 0.095 | 0.289 | 20.44 | 6.9 s |
| fast | 0 | 0.057 | 0.180 | 19.56 | 3.8 s |

These come from `signoff sim signoff/arubang.toml dac --corner CORNER` in a copy of the project whose configuration carries the dac bench and its row (extracted layout of dco_fine, schematic of bias_ptat).

`tests/cases/fine_binary_weight.patch` draws and netlists the lsb3 cell with 7 source units instead of 8. With the patch applied to a copy of the project, `make extracted` and the same command at typ gave `dac_faults = 1`, lsb3 at 7.079 LSB (tail 0.94 V) and 7.077 LSB (tail 1.12 V) against 8, and `dac_dnl_lsb = 1.073`, because the step from code 7 to 8 of every MSB segment goes the wrong way.
