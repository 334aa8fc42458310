# The check count's preset overshoots far from 125 MHz

## Failure

On the plant generated from the model bench at typ, the logic bench case inside_band0 ended in cal_fail and never locked. Its target sits at fine code 128 of band 0 and is reached with N = 24 + 5/48 from an 82.5 MHz reference. The same case locked on the earlier synthetic plant.

## Cause

The check count presets the integral code from its residual with the fixed gain COUNT_GAIN, 92 fine LSB a count. One count of the 128-cycle window is 16·f_ref/128, which is 15.6 MHz at 125 MHz but 10.3 MHz at 82.5 MHz, and band 0's fine LSB on the generated plant is about 203 kHz, so a count is worth about 51 LSB there. The residual of a target near the bottom of band 0 is multiplied by 92 instead of 51, the raw preset falls below -COUNT_GAIN, and the check asserts cal_fail.

## Fix

A check whose preset falls outside -92 to 1023 + 92 now counts the band again at the end code on the target's side. cal_fail is asserted only when that recount misses the target by more than one count, and otherwise the preset is scaled by the band's own gain from the two counts (attempts-model_edge_cases.md). inside_band0 then locks in band 0 at cycle 826 on the plant from the extracted DCO.

## Bench

`make test` (logic bench, logic view) on `benches/logic/plant_typ.txt` written by `make plant` from the model bench at typ on the schematic: 188 of 189 checks pass.
