# Fine DAC full scale was not three coarse units

## Failure

The fine range must span three coarse units, because the logic re-centres the integral code by `COARSE_UNIT` (341 LSB) at a band nudge. By its mirror ratios the first DAC spanned 1023/256 · 5/6 = 3.33 coarse units, and nothing measured it.

After the ratio was set to 3/4, the first extraction of the redrawn cell gave only 2.32 coarse units at typ (2.18 at slow, 2.49 at fast) on the dac bench.

## Cause

The 5/6 copy of the reference was chosen for a diode of 256 source units without counting the LSBs: 256 units at 5/6 of a coarse unit make an LSB of 3.26/1024 of a coarse unit instead of 3/1024.

Two further losses showed once the ratio was right. The nmos diode had its drain one Vbe above fine_gate, about 1.0 V, while the cell sources sit at the mid level, about 0.4 V. In weak inversion at a gate of 0.18 V the 2 um sources lose about a fifth of their current over that difference in Vds. The follower that drives fine_gate also took its base current from the diode's current: 0.27 uA of 5.2 uA at typ and 0.64 uA of 5.9 uA at slow with 200 uA in the follower.

## Fix

- The mirror copies 3 of 4 units of the reference, so one LSB is 3/1024 of a coarse unit.
- The diode is sixteen diode cells, each an MSB cell's source strip under a tail switch whose gate is held at VDD, so the diode's sources sit at the same Vds as an on cell's.
- The follower runs at about 50 uA (xrgate about 3.5 kohm), which keeps its base current at 1.3% of the diode current at typ, 2.9% at slow and 0.5% at fast (operating point of the schematic cell at full code).

The dac bench now measures the full scale as `dac_full_scale_units`: the current into tail with every line on less that with every line off, over the collector current of one band unit (dco_coarse_unit from `spice/dco_coarse.sp`) at the same tail voltage, averaged over the two tail voltages of the bench. If the unit draws no current the figure is not printed.

| Corner | dac_full_scale_units | dac_lsb_na | dac_worst_lsb | dac_dnl_lsb |
|---|---|---|---|---|
| typ | 2.993 | 20.03 | 0.132 | 0.388 |
| slow | 2.941 | 22.40 | 0.173 | 0.508 |
| fast | 3.037 | 19.06 | 0.103 | 0.302 |
| tt, -20 °C, low supplies | 2.964 | 16.74 | 0.120 | 0.355 |
| tt, 105 °C, low supplies | 3.009 | 25.15 | 0.164 | 0.477 |
| ss, -20 °C, low supplies | 2.894 | 14.91 | 0.127 | 0.377 |
| ss, 105 °C, low supplies | 2.941 | 22.40 | 0.173 | 0.508 |
| ff, -20 °C, low supplies | 3.008 | 18.77 | 0.114 | 0.333 |
| ff, 105 °C, low supplies | 3.047 | 28.18 | 0.154 | 0.446 |

These come from `signoff sim signoff/arubang.toml dac --corner CORNER`, and for the crossings with `--at=temp=T --at vdd=1.14 --at vcc=2.375` added, on the extracted dco_fine with the schematic of bias_ptat. The slow corner already runs at 105 °C with both supplies low, so its crossing at 105 °C repeats it. At typ the model bench's band table shows the same span: the code for 3.000 GHz moves by 342 LSB from band 17 to band 18.
