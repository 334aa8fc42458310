# Reference cases inside the trimmed reach

## Failure

On the provisional plant by search code, the cases ref_low_20, ref_high_20 and unreachable_200mhz failed both of their checks. Their targets (1.600, 4.650 and 4.800 GHz) lie inside the plant's reach of 1.276 to 4.832 GHz, so the loop locked at trim 0 band 3, trim 7 band 29 and trim 7 band 31, and cal_fail was never asserted.

## Cause

The cases were set on a plant of one trim, whose 32 bands spanned 1.80 to 3.79 GHz. The search now covers 60 codes over every trim, and the provisional plant extends the band plant at trim 2 linearly by 8 codes down and 20 codes up, so a reference 20% off at the end ratios N = 16 and N = 31 and N = 24 from 200 MHz are reachable. Each case first checks that its shifted target lies beyond code 0 or code 59 of the plant, and that check fails here, so the case reports that it does not test what it names.

## Fix

None in the logic, which locks as it should on a reachable target. The cases keep their definitions from the specification and must be judged on the plant that `model/plant.py` generates by search code. The fail state of the reset case is now reached with a target 10% above the top of code 59 at the reset ratio, so it no longer depends on the plant's reach.

## Runs

`python3 benches/logic/run_logic.py --plant <provisional plant>`, logic view, working tree with the six-step search.
