# Integer mode lost lock in the low gear

## Failure

The integer cold start at N = 24 (3.0 GHz) locked at cycle 803 and lost lock after the 64-cycle blank, so the gears toggled twice within the 2,000 low-gear cycles. The relock sequence lost lock in its integer bin the same way.

## Cause

The provisional low integer gear (Kp 8, Ki 1) moves the phase by about 3.7 ps a cycle and the integral by 1/64 LSB a cycle. It could not follow the frequency error left at the shift, so the decisions stayed one-sided until the run rule fired.

## Fix

The default low integer gear is Kp 16 and Ki 8 (``KP_LOW_INT``, ``KI_LOW_INT``), and the integral is centred on the mean fine code at the shift. Kp 16 and Ki 4 held lock on the synthetic plant but not on a plant generated from the model's test parameters, while Kp 16 and Ki 8 held it on both. The model then set the defaults from the measured block parameters to Kp 14 and Ki 32, which keep the integer jitter estimate lowest while every integer relock stays under 1.5 µs (doc/notes/model-measured-gears.md).

## Bench

`python3 benches/logic/run_logic.py --only integer` and `--only relock`, logic view, on the synthetic plant and on a plant written by `python3 -m model.plant` from the model's test parameters.
