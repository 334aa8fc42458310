# DCO table by search code

The band search bisects the code c = 4·trim + band (0 to 59) and splits its result into a trim and a band near mid-range, so the model needs the DCO frequency of every search code, not of the 32 bands at one trim. The model bench measures it at each corner and params.json carries it under `codes`, one row of fine code and frequency points a search code, each at the split that the logic makes (`split_code`). `model/params.py` refuses a table that lacks a code of 0 to 59, holds a code beyond them, has a garbled point or does not rise with the fine code and the search code. The model steps the ring at row 4·trim + band of the present trim and band, and a band nudge moves along the rows with the trim held.

## Measurement

The trim units and the band units are cells on the same tail, so the ring sees a code only through the array current of 16 + c units and the fine current. One dc sweep therefore walks through all 60 codes at fine codes 0, 512 and 1023 (180 operating points), and a monotonic map from the DCO supply current to the frequency turns each operating point into a frequency. Seven settled transients calibrate the map, at code 0 fine 0, codes 10, 20, 30, 40 and 50 at mid-scale, and code 59 fine 1023, and the two codes nearest mid-scale for 3.0 and 3.013 GHz are transients of their own. The sweep is wider than the 96 points of the table at one trim, and one calibration transient was added, so that the map spans the whole range.

## Trim and band units

The same sweep reads four codes once more at a trim other than their own split, at mid-scale. The bench prints the difference in supply current and, through the map, in frequency.

| Code | Trim against its own | typ, MHz | typ, code steps | slow, MHz | slow, code steps |
|---|---|---|---|---|---|
| 16 | 2 against 0 | −8.45 | −0.138 | −7.42 | −0.135 |
| 16 | 4 against 0 | −16.89 | −0.276 | −14.85 | −0.270 |
| 30 | 2 against 4 | +7.67 | +0.145 | +6.67 | +0.142 |
| 44 | 4 against 7 | +9.93 | +0.197 | +8.22 | +0.192 |

Every difference follows the number of trim units that replace band units: a unit of the trim groups gives about 1.6 to 1.8% less current than a band unit at both corners. The code table stays monotonic, and each trim boundary shortens its code step by up to about 8% (for example 50.6 MHz from code 29 to code 30 at typ against 55 MHz beside it). The model needs no correction, because every code is measured at the trim and band that the logic applies.

## Runs

The figures come from `signoff sim signoff/arubang.toml model --corner CORNER --out local_runs/model-CORNER` with `MODEL_BENCH_WORKERS=2`, extracted DCO cells and the other blocks on their schematics.

| Corner | Code 0, fine 0 | Code 59, fine 1023 | Simulation CPU |
|---|---|---|---|
| typ | 1.2590 GHz | 4.7269 GHz | 365 s |
| slow | 1.1488 GHz | 4.1333 GHz | 348 s |
| fast | 1.4198 GHz | 5.5512 GHz | 342 s |

The three runs took 342 to 365 s of simulation CPU a corner (413 s for the same typ run repeated by `make plant`), against 423 to 746 s for the table at one trim in earlier runs on a differently loaded machine, so the wider sweep did not raise the bench's cost (the model itself added 17 to 18 s of Python a corner).

The range is far wider than the 32 bands at trim 2 gave, and the ring compresses at the top codes: the mid-scale step from one code to the next runs from 70 MHz at code 0 down to 45 MHz at code 59 at typ, and from 63 to 32 MHz at slow, where the fine LSB at code 59 is 80 kHz against 133 kHz at code 26.

## Cold start with six steps

The six windows of 32, 32, 64, 64, 128 and 128 cycles count the same 448 cycles as the five steps did, so the search costs one step's settle and count latency more, 6 cycles (0.048 us). The cold-start rows on the three runs' parameters, with the search of five steps over the bands at trim 2 repeated on the same parameters for comparison (`model.run.worst_cold_start` with that search patched in, two workers):

| Corner | Fractional, six steps | Fractional, five steps at trim 2 | Integer, six steps | Integer, five steps at trim 2 |
|---|---|---|---|---|
| typ | 7.408 us | 7.360 us | 6.960 us | 6.912 us |
| slow | 7.520 us | 7.472 us | 7.368 us | 7.144 us |
| fast | 7.296 us | 7.248 us | 7.336 us | 7.288 us |
| fast_hot_low | 7.440 us | not run | 7.048 us | not run |

Every cold start meets 8 us, with 0.48 us left at slow. Each figure is the noiseless convergence of its worst case, which sets the lock time. Only the integer start at slow grew by more than the extra step (0.224 us), because its worst case (N = 25 at count phase 0) now takes another code. The earlier slow figure of 7.776 us came from the block measurements of an older CI run, and the five-step search gives 7.472 us on the present ones.
