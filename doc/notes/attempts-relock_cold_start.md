# Relock and fractional cold start on the extracted DCO

This note covers the rows relock, relock_integer and cold_start and the pending item lock_band_rule. Every figure is from the model on the extracted DCO's parameters of CI run e859610 (its params_typ.json, params_slow.json and params_fast.json), with every noise source on and the bench's seed 4099 unless a line says otherwise. The rows were run alone, at each corner, with the cases of `model.run.figures`, for example

    python3 -c "import sys; from model import params, run; print(run.worst_relock(params.load(sys.argv[1]), run.RELOCK_SEQUENCE, run.default_gear_set(), True, print, 'relock'))" params_slow.json

and with `run.INTEGER_SEQUENCE` and `run.worst_cold_start` in the same way. An attempt changed the constants of `model/logic.py` or the code of `model/dtloop.py` before the run. The final logic was also run through the whole `python3 -m model.run params_CORNER.json`. Before any change these runs gave the CI figures exactly.

| Row (model) | Limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| relock | 1.5 us | 2.160 us | 2.328 us | 1.648 us |
| relock_integer | 1.5 us | 2.064 us | 2.056 us | 1.656 us |
| cold_start | 8 us | 14.440 us | 14.352 us | 14.376 us |

Earlier attempts on these rows, on the test parameters and on the schematic, are in model-relock-windup.md, logic-relock-release-error.md, model-low-gear-tail.md and model-measured-gears.md.

## What a 2 us relock is made of

The worst fractional relock at typ is the one into 24 + 5/48 after integer 20, at a release error of +8 DCO cycles. The codes and the corrected timing error of that relock were logged cycle by cycle.

1. The first corrected error after the release was 3.74 ns late, close to half a reference period. The stored codes (band 18, integral 585) were right, and the high gear slewed the phase at about 42 ps a cycle with the integral held by the capture.
2. The capture ended on its 64-cycle limit with 1.08 ns still to go. The integral then wound up from 585 to 615 before the decision turned, 22 cycles later, and the loop overshot. Lock was asserted at cycle 196.
3. At the shift the integral was loaded with the mean fine code of the lock count, about 567, while the low gear settled at about 589. The 33-cycle average of the error rose to +100 ps within 35 cycles of the shift and came back into its final band (6 ± 47.5 ps) only at cycle 253. The rule gave 270 cycles (2.160 us).

The mean code of the high gear sits low because of the fine DAC's settling. With lags of -1.81 ns (up) and +1.75 ns (down) at typ, every step, up or down, gains phase in proportion to its size, so each turn of the decision gains phase. The high gear turns with three times the step of the low gear, and its mean frequency must sit lower to cancel that. The offset grows with the sum of the two lags, 1.9 ns on the schematic and 3.56 ns drawn, which is why relock got worse with rho_e 0.44. The same logic run with the schematic's lags (-0.7 and +1.2 ns) in place of the drawn ones gave 1.488, 2.424 and 1.360 us (relock) and 1.696, 2.056 and 1.176 us (integer relock) at typ, slow and fast. At slow the 64-cycle capture limit dominates instead, because the slow corner's step moved only about 33 ps a cycle, so half a period took about 120 cycles.

## Relock attempts

Each attempt changed the model's logic alone (`model/logic.py`, `model/dtloop.py`) and was run at every corner with the rows' own functions.

| Attempt | Change | relock typ / slow / fast | relock_integer typ / slow / fast |
| --- | --- | --- | --- |
| 1 | Capture limit 128 cycles instead of 64 | 2.080 / 1.656 / 2.104 us | 1.752 / 1.944 / 2.184 us |
| 2 | Stored integral at the shift after a stored-code relock | 1.592 / 2.048 / 1.072 us | 1.824 / 2.168 / 1.280 us |
| 3 | Limit 128, and after 16 cycles any turn ends the capture | 1.648 / 1.656 / 1.208 us | 1.752 / 1.832 / 1.656 us |
| 4 | Attempts 2 and 3 together | 1.208 / 1.344 / 1.072 us | 1.456 / 1.792 / 1.280 us |
| 5 | Attempt 3 with twice the proportional step during the capture | 1.416 / 1.296 / 1.224 us | 1.328 / 1.264 / 1.384 us |
| 6 | Attempts 2, 3 and 5 together | 0.952 / 0.840 / 0.888 us | 1.200 / 1.264 / 1.056 us |

Attempt 1 alone made the fast corner worse. A release with a small phase error dithers from the start, never gives a run of 4 equal decisions, and then held the integral and the lock count for the whole 128 cycles. Attempt 3 ends such a capture at the first turn after 16 cycles, while a phase near half a period still needs a turn after a run to end it in the first 16 cycles, when the wrap and the modulator's dither flip the decisions. Attempt 2 removes the bump after the shift, so the relock time becomes the lock flag, and attempt 5 halves the slew of a large release error. With attempt 6 the worst fractional relock at typ (0.952 us, into 25 + 3/5 at a release error of +8 DCO cycles) is its own lock flag, and the worst integer relock (1.200 us, into 25 at +8) has its flag at 0.920 us.

Attempt 6 is kept, in the RTL and in the model alike:

* `startup_seq` counts the capture's age to 127, ends the capture at a turn after 4 equal decisions or at any turn from the 16th cycle on, or at the 128th cycle, and gives `relocked`, set by a `bin_go` to a bin with stored codes and cleared by the next search,
* `loop_filter` takes `boost`, which doubles the proportional step while the nudge still uses the gear's own Kp, and `arubang_ctrl` drives it with `capture`,
* `arubang_ctrl` loads the stored integral at the shift while `relocked` is set and the band is still the stored band, and the mean fine code otherwise,
* the model repeats this with `CAPTURE_CYCLES` 128, `CAPTURE_TURN_AGE` 16 and `CAPTURE_GAIN` 2.

The whole `python3 -m model.run`, with attempt 6 and with the recount of attempts-model_edge_cases.md in the same logic, gave these figures. Of the rows here, only the relock rows moved.

| Figure (model) | Limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| jitter_int (estimate) | 8 ps | 6.74 ps | 5.58 ps | 8.20 ps |
| jitter_frac (estimate) | 36 ps | 22.94 ps | 18.97 ps | 30.16 ps |
| cold_start | 8 us | 14.440 us | 14.352 us | 14.376 us |
| cold_start_integer | 8 us | 7.224 us | 7.224 us | 7.304 us |
| relock | 1.5 us | 0.952 us | 0.840 us | 0.888 us |
| relock_integer | 1.5 us | 1.200 us | 1.264 us | 1.056 us |
| spur (estimate) | -35 dBc | -17.4 dBc | -19.6 dBc | -15.1 dBc |
| edge case failures | 0 | 0 | 0 | 0 |

Without the recount the same runs gave the same figures, except one edge case failure at fast (the target just inside band 0). Release errors of -7.5 to +7.5 DCO cycles in steps of one and of ±7.9 cycles, at seed 4099, gave at most 0.904, 0.904 and 0.888 us (relock) and 1.208, 1.304 and 1.080 us (integer relock).

`make logic` on the committed plant `benches/logic/plant_typ.txt` (logic view) gave 189 checks, `failures = 1` and `unknown_outputs = 0`. Case relock_release_late now passes, with stored-code relocks at 58 to 113 cycles, and inside_band0 was the miss left. With the recount of attempts-model_edge_cases.md in the logic as well, the bench gave 189 checks, `failures = 0` and `unknown_outputs = 0`, with the same relocks. The tests pass (`python3 -m pytest -q tests`), and the harness in `tests/model/logic_tb.sv` compares the RTL filter with the model's on steps with `boost` set. `make synth` builds the logic with 10,006 Yosys cells, against 9,946 with the recount alone.

## The relock rows at other seeds

The relock rows were also run at seeds 1 to 6, with the logic before and after attempt 6. With attempt 6 every lock flag rose within 1.064 us, but the figures under the settling rule often missed 1.5 us, before and after.

| Corner, seeds 1 to 6 | relock, before | relock, after | relock_integer, before | relock_integer, after |
| --- | --- | --- | --- | --- |
| typ | 1.920 to 6.832 us | 1.152 to 6.832 us | 1.632 to 2.176 us | 1.072 to 2.120 us |
| slow | 2.288 to 12.000 us | 1.064 to 6.048 us | 2.024 to 6.512 us | 1.200 to 5.320 us |
| fast | 1.512 to 6.408 us | 0.832 to 6.408 us | 1.752 to 2.528 us | 0.992 to 5.408 us |

The long figures come from an excursion of the averaged error hundreds of cycles after the lock, which the rule reads as settling. In fractional mode it is the same wander as in the cold start below. With the modulator's quantization taken off each divider edge before the detector (the last control run below), the fractional relock at typ gave 0.864 to 0.960 us over seeds 1, 2, 3, 6 and 4099. Integer mode has no modulator, and its excursions come from the DCO noise's own wander, as the control runs in model-measured-gears.md found. At a few seeds the integer figure is longer after the change than before (slow, seeds 2 and 3), because the loop takes another path through the same noise. The figures at seed 4099 are the bench's and meet both rows, but they should be read with this spread in mind.

## Cold start attempts

The worst fractional cold start at typ (24 + 365/1000) raised its lock flag at cycle 752, and the averaged error then stayed within ±27 ps, except for an excursion to -36 ps at cycle 1775. The final band was ±30.9 ps, 1.5 times the largest deviation (20.6 ps) of the last 600 averages, so the rule gave 1,805 cycles (14.44 us).

1. Low gears. The fractional low gear was swept at typ over Kp/Ki of 28/32, 28/64, 37/48, 37/96, 37/128, 44/96, 50/96, 50/128, 60/96, 60/128, 74/96, 74/128, 74/192, 90/128, 90/192 and 110/96. The results ran from 12.448 to 17.152 us, with no trend in Kp or Ki. The best, 74/128, gave 12.448, 7.088 and 15.992 us at typ, slow and fast. A larger Kp raises the rule's lower bound of one low-gear step, but the wander grows with it.
2. Proportional pulse returned to the integral. The fine code went back to the integral code at every rising edge of the reference, so each cycle had one step out and one back whatever the decision, and the phase that the DAC's lags gain no longer depends on the decision pattern. The proportional step was doubled to keep the gain. Without a correction the loop lost lock after every shift, because the lags' gain per cycle then changes by about 65 LSB between the gears. With that correction added at the shift, the cold start took 16.352, 14.408 and 14.424 us.
3. Decisions dropped while the modulator's phase error is large. In the low gear, a cycle whose divider edge carried more than 0.25 DCO periods of the modulator's quantization took no filter step. Small fractions such as 24 + 6/1000 then lost lock and locked again several times, and the row gave 22.400 and 22.400 us (lower bounds, with no held lock) and 16.504 us. Holding the fine code at the integral code in the dropped cycles, with limits of 0.25 and 0.4 periods, gave the same losses at typ.

Control runs show where the excursions come from:

| Run (fractional cold start, model) | typ | slow | fast |
| --- | --- | --- | --- |
| Every noise source | 14.440 us | 14.352 us | 14.376 us |
| No noise source | 17.528 us | 17.400 us | 11.520 us |
| No noise source, both lags 0.2 ns | 14.400 us | 17.088 us | 11.040 us |
| The modulator's quantization taken off each divider edge before the detector | 6.576 us | 7.056 us | 6.672 us |

The last row is not a circuit. It removes the quantization ideally in the model to show what sets the figure. With the quantization removed, the cold start meets 8 us at every corner, and each worst figure is its own lock flag.

## Analysis

The relock rows are in reach with this architecture, and attempt 6 reaches them at every corner on the bench's seed. Their time was the slew of a release error close to half a period, a capture that ended before the slew was done, and the integral offset at the shift that the fine DAC's asymmetry causes. An exact divider release would still remove the slew.

The fractional cold start is out of reach with this architecture under the present rule. The excursions that set it appear with no noise and with equal, small lags, so neither the DCO's noise nor rho_e causes them. They are the bang-bang detector's response to the modulator's quantization, which reaches it uncorrected. The decisions balance around the median of the recent quantization, and for most fractions that median moves over hundreds of cycles, so the 33-cycle average of the corrected error wanders by 20 to 40 ps. The rule compares that wander with its own last 600 cycles, so at every corner some of the 44 runs show a late excursion. No change of gear or decision handling in the logic removed it. Cancelling the quantization ahead of the detector, with a digital-to-time converter on the divider output or a divider with finer phase steps, would reach the limit, as the last control row shows. That is a change of the divider and detector, not of the loop. The rule was not changed, because a rule that ignores this wander would accept more as locked than the present one.
