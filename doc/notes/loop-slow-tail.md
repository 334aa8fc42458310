# Timing error rising after the gear shift

## Failure

The whole transistor loop at the slow corner (`make whole` at slow, schematic) asserted lock and shifted to the low gear while the phase was still moving. Over the 32 cycles after the shift its modulator-corrected timing error rose from about 60 to 110 ps, with the DCO about 170 ppm below the target on average. The record of that run is not yet in `runs/`.

## Cause

The model reproduces the rise with the whole loop's start (high gear at N = 24 + 5/48 from preset codes, reference 600 ps late), through `model.run.gear_shift_tail`, noiseless. No block parameters of the slow corner existed when this was written, so the model ran on the typical test parameters (`tests/cases/params_typ.json`), with the preset moved by -5 to +5 MHz to stand in for a table that misses the closed-loop frequency. The low gear was Kp 37, Ki 8, and the code that holds the target is 597 in every case. A positive error is a late divider edge, so a rising error means a slow DCO.

With the shift as it was (the integral kept its own value), the model gave:

| Preset offset | Lock at cycle | Integral code before the shift | Mean fine code of the lock count | Error at the shift | Error 32 cycles later |
|---|---|---|---|---|---|
| -5 MHz | 93 | 582 | 591.3 | 91 ps | 118 ps |
| -2 MHz | 93 | 588 | 590.7 | 43 ps | 55 ps |
| 0 | 47 | 582 | 587.4 | 102 ps | 104 ps |
| +2 MHz | 47 | 588 | 581.8 | 106 ps | 58 ps |
| +5 MHz | 55 | 600 | 600.1 | 41 ps | 5 ps |

The lock detector counts 32 cycles with the integral code within ±8 LSB, and it sees nothing of the phase. After the 600 ps step the integral sits up to 15 LSB under the code of the target, and the high gear makes up part of the difference with a mean proportional drive (the mean fine code of the count lies up to 9 LSB above the integral code). Lock is asserted while the corrected error is still 41 to 106 ps. At the shift the proportional step falls from 110 to 37 LSB, so the same lean of the decisions gives a third of the drive, and the DCO runs slow by the rest (6 LSB is about 1 MHz, or 340 ppm). The error rises until the decisions lean further and the low gear's integral takes over the offset, with a time constant of 64·37/8 = 296 cycles. This is the first candidate (the mean proportional drive that the shift takes away while the integral still carries the offset), made possible by the fourth (a lock window on the integral code alone).

The divider delay does not move the rise. Doubled to 600 ps it left the -5 MHz case unchanged, because a constant delay only shifts the lock phase. An up/down asymmetry of the fine step does. With the DAC settling in 150 ps after a rise and 600 ps after a fall (ρe = 0.06, against 0.004 in the typical estimate), the -5 MHz start locked at cycle 41 with the integral code 33 LSB under the target, and even with the fix below its error rose from 90 to 103 ps.

## Fix

The logic now loads the integral with the mean fine code of the lock count at the shift (`lock_detect`, `shift_integral`), which hands the mean proportional drive to the integral. The model repeats it, and with it the same starts gave:

| Preset offset | Error at the shift | Error 32 cycles later, Ki 8 | Error 32 cycles later, Ki 32 |
|---|---|---|---|
| -5 MHz | 91 ps | 39 ps | 45 ps |
| -2 MHz | 43 ps | 34 ps | 45 ps |
| 0 | 102 ps | 84 ps | 65 ps |
| +2 MHz | 106 ps | 95 ps | 67 ps |
| +5 MHz | 41 ps | -20 ps | 6 ps |

The error now falls after the shift in every start, where it rose or held in three of five before. The low gear's Ki is also raised from 8 to 32, which cuts the time constant of what remains to 74 cycles (model-low-gear-tail.md). Lock is still asserted with up to about 100 ps of phase left, because the window looks at the integral code alone. A large DAC asymmetry at the slow corner could still give a small rise, so you should rerun `gear_shift_tail` on the slow corner's parameters once the model bench has measured them, and rerun the whole transistor loop at slow with the new logic.

On the model bench's parameters at typ (schematic), with the low gear at 37/64, the 33-cycle average of the corrected error after the shift shows no drift in the worst cold starts. It wanders by ±20 to ±40 ps about its final value from the DCO noise estimate, and that wander, not a tail, sets the lock time under the settling rule (model-measured-gears.md). On the model bench's parameters at slow (schematic, measured with the fine step's lags of -189 ps up and +1265 ps down), `gear_shift_tail` with the present logic and gears gave:

| Preset offset | Shift at cycle | Error at the shift | Error 32 cycles later | DCO error over the 96 cycles after the shift |
|---|---|---|---|---|
| -5 MHz | 113 | 29 ps | 51 ps | -40 ppm |
| -2 MHz | 75 | 97 ps | 53 ps | +118 ppm |
| 0 | 47 | 91 ps | 82 ps | +80 ppm |
| +2 MHz | 59 | -16 ps | -4 ps | -7 ppm |
| +5 MHz | 77 | 31 ps | 12 ps | +57 ppm |

The error falls after the shift in four of five starts and rises by 22 ps in the fifth, and no start runs 170 ppm slow after the shift. The whole transistor loop at slow has not been rerun with the present logic.
