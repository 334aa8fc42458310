# Band nudge with a coarse unit that does not match the DCO

## Failure

On a plant written by `python3 -m model.plant` from the model's test parameters (`tests/cases/params_typ.json`), the logic bench case drift_up lost lock once when the band moved up from 15 to 16. Every other case of the bench passed on that plant (`failures = 1`).

## Cause

That plant's bands lie about 438 fine LSB apart, because its fine range spans 2.3 band steps. The nudge re-centres the integral by `COARSE_UNIT`, 341 LSB, which is right only for a fine range of three band steps. The upward nudge therefore stepped the DCO by about 97 LSB (14 MHz), more than the low gear absorbs without a run of 16 equal decisions.

## Fix

Not made yet. `COARSE_UNIT` (and `COUNT_GAIN`, 92 LSB a count) must be set from the band step and fine step that the model bench measures, when the generated plant file replaces the placeholder.

## Bench

`python3 benches/logic/run_logic.py --plant PLANT`, logic view, with PLANT written from the test parameters under `build/logic/`.
