# Fractional spur of 24 + 5/48

## Failure

The model gives a largest fractional spur of -17.4 dBc at N = 24 + 5/48, against the stretch row's -35 dBc (`python3 -m model.run tests/cases/params_typ.json`, model, typical test parameters, every noise source on). The line is read from the output phase at the multiples of f_ref/96 over 683 whole modulator periods in the low gear. The same run gives 17.0 ps of fractional jitter, of which 16.8 ps is already there with every noise source off.

## Cause

The modulator's accumulated phase error has an rms of 0.40 DCO periods (about 130 ps) and repeats every 96 cycles, so its lines fall at multiples of 1.30 MHz. The first lines lie inside the low gear's 2 MHz crossover, where the loop copies the divider's phase error onto the DCO instead of filtering it. The sign detector adds no help, because it tracks the median of the timing error and sees the pattern as signal.

## Fix

None within this architecture. A narrower low gear would move the crossover under 1.3 MHz but would slow the relock and the tail after the shift (model-low-gear-tail.md). Cancelling the quantization error with a digital-to-time converter in the reference or divider path would remove the pattern before the detector, and is left for later work. The row is a stretch row and gates nothing.

On the model bench's parameters (schematic, every noise source, low gear 37/64) the spur is -16.8 dBc at typ and -14.3 dBc at fast, estimates, with the signed fine-step lags of model-signed-fine-lag.md.
