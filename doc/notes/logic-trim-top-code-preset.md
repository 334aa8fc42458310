# Target inside code 59 locks late

## Failure

With the six-step search over 4·trim + band, the four cases inside_code59 (target at fine code 895 of code 59, N = 24 + 5/48, reference 199.80 MHz) did not lock within 1,000 cycles. At cycle 1,000 the loop sat at trim 7, band 31 and fine codes 751 to 805, without cal_fail. The four cases inside_code0 (reference 54.01 MHz) locked at 847 to 948 cycles.

## Cause

The check count chose code 59 correctly and measured 191 against a target of 193, so the preset was 512 + 2·92 = 696, about 200 LSB below the fine code that the target needs. On this plant one count of the 128-cycle check window is 16 · 199.8 MHz / 128 = 25.0 MHz, and code 59 has a fine step of 127.5 kHz, so a count is worth about 196 LSB against the 92 of ``COUNT_GAIN``, which fits a 125 MHz reference and the middle bands. The loop then pulls in from 200 LSB away in the high gear, which takes longer than the case allows. The recount, which measures the band's own gain, runs only when the preset falls outside -92 to 1115.

The plant is a provisional one, converted from the committed band plant at trim 2 (code b + 8 for band b, codes 40 to 59 extended linearly by the step of the top band), so its code 59 reaches 4.83 GHz and the case needs a reference near 200 MHz. With N = 29 + 5/48 (reference 165.48 MHz) the same target locked at two of four phases (967 and 959 cycles) and missed at the other two. On the band plant the top band (3.75 GHz, 155.6 MHz reference) locked at up to 979 cycles, so the end cases were already close to the limit.

## Fix

None in this change, because the check count and the preset work as before. The case must be run again on the plant that `model/plant.py` generates by search code. If the top code still needs a reference far above 125 MHz there, the preset at an end code could take its gain from a recount, as a preset out of range does now, at a cost of 145 cycles.

## Runs

`python3 benches/logic/run_logic.py --plant <provisional plant>`, logic view, working tree with the six-step search. The preset and the counts come from the same bench with a probe at the start of the hold, and the N = 29 + 5/48 trial from a copy of the bench with that ratio in the case.
