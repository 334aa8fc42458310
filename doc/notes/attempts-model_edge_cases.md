# Targets at the band ends

This note covers the rows model_edge_cases and logic_bench (its case inside_band0) and the pending item count_gain. Every model figure below is from the model on the extracted DCO's parameters of CI run e859610 (params_typ.json, params_slow.json and params_fast.json), with the edge cases run alone:

    python3 -c "import sys; from model import params, run; run.edge_cases(params.load(sys.argv[1]), run.default_gear_set(), print)" params_fast.json

Every logic figure is from `make logic` (logic view) on the committed plant `benches/logic/plant_typ.txt`, which comes from the typical parameters of the extracted DCO. Before any change the edge cases failed 0, 0 and 1 times at typ, slow and fast, and the logic bench missed 2 of 188 checks (inside_band0 and relock_release_late).

## Why the fast corner fails

The case is not far from 125 MHz. It fails because the fine LSB of band 0 is larger at fast than COUNT_GAIN assumes. COUNT_GAIN (92 fine LSB a count) fits the middle bands at typ. At 125 MHz one count of the check window is 84 LSB in band 0 at typ, 102 at slow and 67 at fast, and 95, 116 and 76 in band 16. At the case's 121.39 MHz the fast count is 65 LSB.

The target lies at fine code 102 of band 0, 410 LSB or 6.3 counts below mid-scale. The check counted 144 against a target of 137, so the preset was 512 - 7·92 = -132. That is below the limit of -92, and cal_fail was asserted although the fine range reaches the target. The check accepts a target only within 512/92 + 1 = 6.6 counts of mid-scale, while the fine range of band 0 at fast spans 7.9 counts below it. At typ the same case counted 6 over (preset -40) and at slow 5 over, so both locked.

The logic bench case fails the same way. Its reference is 75.84 MHz (fine code 128 of band 0 over N = 24 + 5/48), where one count is about 51 LSB of band 0, and the target lies 7.6 counts below mid-scale.

The search itself chose band 0 in every case, as the earlier fix for a search that never counted band 0 intended (model-search-band-zero.md and logic-band-zero.md). Those runs were on the typical test parameters and the earlier synthetic plant, and the miss left is the preset.

## Attempt 1: a count_gain register

A global register count_gain at 0x0d (read and write, 1 to 255, reset 92 from the parameter COUNT_GAIN) took the place of the fixed gain in the check. The user writes round(92·f_ref / 125 MHz) for a reference other than 125 MHz. The model bench's edge cases wrote that value for each case, and the logic bench wrote it in every cold start and cal_fail case with a moved reference.

| Run | typ | slow | fast |
| --- | --- | --- | --- |
| Edge case failures (model) | 0 | 0 | 1 |
| count_gain, target just inside band 0 | 78 | 71 | 89 |

The logic bench passed inside_band0 (lock at cycle 735 in band 0), with 187 of 188 checks and relock_release_late the only miss. At fast the case still ended in cal_fail. The check counted 7 over, and 512 - 7·89 = -111 is below -89. To pass, the gain must be at most 85. The user knows the reference, but not the corner, and the fast corner's band 0 needs a gain about 30% below that of typ's band 16 at the same reference. A register set from the reference therefore cannot reach the row (patch not kept).

## Attempt 2: a recount at the end code

A check whose preset falls outside -92 to 1023 + 92 no longer fails at once. The chosen band is counted again over 128 cycles with the fine code at the end on the target's side (1 below mid-scale, 1022 above). The target is out of reach when the count at that end code still misses it by more than one count, which is the specification's rule of the fine range plus the count error, now measured instead of estimated from the fixed gain. Otherwise the preset is the end code plus 92 times the recount's residual, clamped to 1 to 1022. The fine code of the search became an output of band_search (search_code), which the sequencer loads in place of 512.

| Run | typ | slow | fast |
| --- | --- | --- | --- |
| Edge case failures (model) | 0 | 0 | 0 |
| Just inside band 0, held lock from cycle | 740 | 712 | 1023 |

At fast the recount at code 1 counted 135 against 137, so the preset was 1 + 2·92 = 185 against the target's code 102, and lock came 218 cycles after the recount. The targets just beyond band 0 passed the recount at typ and fast (137 and 138 against 137), were preset to code 1, and asserted cal_fail when the integral railed at band 0 (cycles 794 and 784), with no lock asserted. N = 24 from 200 MHz failed at its recount at code 1022 of band 28. The logic bench passed inside_band0, but only at cycle 973 against its limit of 1,000, with 187 of 188 checks. This reaches both rows, though with a thin margin in the logic bench, because the fixed gain still scales the recount's residual.

## Attempt 3: a recount with the band's own gain

The recount of attempt 2 is kept, and its residual is scaled by the gain of the band itself. The check at code 512 and the recount at the end code are two counts 511 codes apart, so the preset is the end code moved toward mid-scale by round(511·r / s), where r is the recount's residual and s is the difference of the two counts. A serial divider in band_search gives the nine quotient bits in 10 cycles. A recount that fails asserts cal_fail without the division.

| Run | typ | slow | fast |
| --- | --- | --- | --- |
| Edge case failures (model) | 0 | 0 | 0 |
| Just inside band 0, held lock from cycle | 740 | 712 | 876 |
| Just inside band 0, preset and target code | not recounted | not recounted | 115 and 102 |

The targets beyond band 0 and band 31 and N = 24 from 200 MHz ended in cal_fail at every corner with no lock asserted. The logic bench passed inside_band0 at cycle 826 in band 0, and 187 of 188 checks passed (`failures = 1`, `unknown_outputs = 0`). The miss left is relock_release_late, which is not part of the band search.

The RTL and the model give the same preset. A copy of the RTL with a print of the counts, run on the edge cases of the logic bench, counted 201 at the check and 190 at code 1 against a target of 193 for inside_band0 and preset 140 (target code 128), and `model.logic.recount_preset(193, 190, 1, 201)` returns 140. The three cal_fail cases of the bench failed their recounts in both. `make synth` builds the logic with 9,946 Yosys cells against 8,997 before.

A start whose check passes never takes the recount, so the cold start and relock figures are those of CI run e859610. Rerun with this change through `model.run.worst_cold_start` and `model.run.worst_relock` on the same parameters, the model gave these figures.

| Figure (model) | typ | slow | fast |
| --- | --- | --- | --- |
| Cold start | 14.44 us | 14.35 us | 14.38 us |
| Integer cold start | 7.22 us | 7.22 us | 7.30 us |
| Relock | 2.160 us | 2.328 us | 1.648 us |
| Integer relock | 2.064 us | 2.056 us | 1.656 us |

## Analysis

The limit is in reach with this architecture, and attempt 3 reaches it. A fixed gain cannot, because the fine LSB a count varies by a factor of 2.2 between band 0 at fast and band 31 at slow (67 and 149 LSB at 125 MHz), and by the reference's ratio to 125 MHz on top. Only the end bands take targets far from mid-scale, so only there does the gain error reach the limit. The recount measures the gain where it matters and judges the reach by a count instead of an estimate.

The rule for cal_fail is not looser than the specification's words. Before, a target was refused when the fixed gain put it more than the fine range plus one count from mid-scale, and at fast this refused targets that the fine range reaches. Now it is refused when a count at the end code misses it by more than one count. A target up to one count beyond the end code passes the recount as it passed the old check, and it still ends in cal_fail when the integral rails at band 0 or band 31. The model's rule for a held lock and the edge cases' judgement are unchanged.

COUNT_GAIN stays a parameter, because it now only decides whether the recount is needed and presets the middle bands, where the residual is at most about 3 counts. COARSE_UNIT is untouched, and its mismatch with the band step remains as logic-coarse-unit.md describes.
