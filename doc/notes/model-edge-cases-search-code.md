# Model edge cases on the table by search code

## Failure

With the search over all 60 codes, the model bench's edge cases (`signoff sim signoff/arubang.toml model --corner CORNER`, extracted DCO cells, other blocks on their schematics) gave one wrong case at each corner, so model.edge_case_failures is 1 at typ, slow and fast.

| Corner | Case | Wanted | Result over the noiseless run and 3 seeds |
|---|---|---|---|
| typ | N = 24 from 200 MHz | cal_fail | no lock assertion and no cal_fail within 4,000 cycles |
| slow | just inside code 59 (reference 141.73 MHz, N = 29 + 5/48) | held lock | cal_fail in every run |
| fast | N = 24 from 200 MHz | cal_fail | 21 lock assertions, none held, and no cal_fail |

The other four cases at each corner gave the wanted result: cal_fail just beyond code 0 and just beyond code 59, and a held lock just inside code 0 (and just inside code 59 at typ and fast).

## Cause

The three cases fail for two reasons, both outside the model's own arithmetic.

- N = 24 from 200 MHz asks for 4.8 GHz. At typ code 59 reaches 4.727 GHz at fine code 1023, so the target lies 1.5% above the top. The check count reads 187 against a target of 192, and with the count gain of 92 LSB a count (set for 125 MHz, where a count is 15.6 MHz, while at 200 MHz it is 25 MHz) the preset lands inside the fine range, so no recount and no cal_fail follow. The loop is released with a frequency error of at least 73 MHz, the divider phase slips through whole reference periods, and a slipping phase gives as many early as late decisions. The integral therefore wanders (code 986 after 4,000 cycles) and never rails, and cal_fail, which waits for a railed integral at band 31, never comes. At fast code 59 reaches 5.551 GHz, so 4.8 GHz is a reachable target there (codes 47 to 49), and the case is no longer a target out of range. The loop then runs at a reference for which its gains and its count gain were not set, and none of its 21 lock assertions over the four runs holds. Why they do not hold was not looked into.
- Just inside code 59 at slow, the ring compresses at its top: the fine LSB at code 59 is 80 kHz against 133 kHz at code 26. The check count misses the target by 2 counts, and the fixed count gain presets the integral at 696, while the target sits near fine code 920. The loop pulls in from 224 LSB away with a slipping phase, overshoots into the rail, and holds it for the 32 cycles that assert cal_fail.

## Fix

No fix is made here, because both causes lie in the logic's fixed gains and in the DCO's top codes. A lock time-out after the release (cal_fail when no lock is held within a bound, for a target that slips), a recount rule scaled by the reference, or a count gain taken from the check and recount at the chosen code would remove the first. The second needs either a count gain that follows the chosen code's own fine gain, as the recount already does at the end codes, or a ring that does not compress at the top codes. The edge cases are left as they are, so the row model_edge_cases reports the miss.

## Runs

`signoff sim signoff/arubang.toml model --corner typ --out local_runs/model-typ`, the same at slow and fast, with `MODEL_BENCH_WORKERS=2`; the cases were repeated alone on the runs' params.json with `model.run.cold_loop` and `model.run.judge` to read the check counts and codes.

## On the redrawn DCO

With the cascoded ring, the 24-unit base and the redrawn fine DAC, the model bench gave 0 wrong cases at typ, 1 at slow and 1 at fast (`signoff sim signoff/arubang.toml model --corner CORNER` on the integrated tree, extracted DCO). At typ code 59 reaches 4.667 GHz, so N = 24 from 200 MHz is out of reach and ends in cal_fail as it should. At slow the case just inside code 59 (reference 135.98 MHz) ends in cal_fail in all four runs, for the reason above. At fast, N = 24 from 200 MHz lies inside the reach (code 59 reaches 5.43 GHz) and the loop asserts lock 19 times and holds none. The row stays listed in signoff/pending.
