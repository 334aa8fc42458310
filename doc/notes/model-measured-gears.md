# Gears and lock rules on the measured corners

## Failure

The first model runs on the model bench's parameters (`build/sim/blocks/typ/params.json` and `build/sim/blocks/fast/params.json`, schematic, `python3 -m model.run`) with the low gears 37/32 (fractional) and 16/32 (integer) gave:

| Figure | Limit | typ | fast |
|---|---|---|---|
| jitter_int_ps (estimate) | 8 | 7.41 | 9.66, one loss of lock |
| jitter_frac_ps (estimate) | 36 | 23.91 | 32.26 |
| cold_lock_us | 8 | 14.464 (flag 6.768) | 14.032 (flag 6.944) |
| cold_lock_int_us | 8 | 6.728 | 7.248 |
| relock_us | 1.5 | 2.160 (flag 1.224) | 1.352 |
| relock_int_us | 1.5 | 1.760 (flag 1.304) | 1.928 (flag 1.224) |
| spur_dbc (estimate, stretch) | -35 | -16.8 | -14.3 |
| edge_case_failures | 0 | 1 | 2 |

No parameters of the slow corner existed, so slow was not run.

## Cause

Three separate causes were found.

The relocks were slowed by the capture after a stored-code release. The first decision after the release comes before the first divider edge and reads late, and at the fast corner a release error of +8 DCO cycles puts the first edge close to half a period late, where the next decision reads early. Either change of decision ended the capture at once, and the integral then wound up during the whole slew (621 to 705 LSB in the integer relock to N = 20 at typ), which restarted the lock count several times and left a 40 ps bump at the shift.

The cold starts miss because of how the settling rule treats noise, not because of a tail. After the shift the 33-cycle average of the timing error wanders by ±20 to ±40 ps with the bench's DCO noise estimate, and the band rule (1.5 times the largest deviation of the last 600 averages) is crossed by a later excursion of the same wander. A control run shows this: the loop started locked in the low gear at the preset codes, with every noise source and no acquisition at all, still gets a "settling" time from the rule. Over 4 ratios and 6 seeds at typ (`start_locked`, 2,800 cycles):

| Low gear, fractional | Worst rule result | Runs over 1,000 cycles (8 µs) | Median |
|---|---|---|---|
| 37/32 | 1,964 cycles | 5 of 24 | 38 cycles |
| 37/64 | 2,151 cycles | 5 of 24 | 43 cycles |
| 37/128 | 2,148 cycles | 9 of 24 | 288 cycles |
| 50/96 | 1,875 cycles | 3 of 24 | 34 cycles |
| 28/64 | 2,177 cycles | 9 of 24 | 42 cycles |

About one run in five that never had to settle fails the 8 µs row under the rule, whatever the gear. Over the 44 fractional cold starts the worst case therefore lands near the end of the record. The rule is wrong for this reason, which is independent of the figure, and it is left unchanged here because the lock-time definition is fixed. The integer cold start passes because integer mode has no modulator pattern in its error and wanders less.

The edge case just inside band 0 fails at both corners because the check count's preset comes out below 0 and is clamped to 0. At 115.66 MHz (typ) one count is about 71 fine LSB in band 0 instead of the 92 of `COUNT_GAIN`, so the residual of 6 counts gives -40. An integral of exactly 0 in band 0 is a rail with no band left, so cal_fail is asserted on the first tracking cycle, before the loop can pull up to the target at about code 100. At fast the case N = 24 from 200 MHz (4.8 GHz) is not out of reach, because band 31 reaches 4.818 GHz there. It locks and loses lock 16 times without cal_fail.

## Attempts

Integer low gear, noise budget at N = 24 alone (`model.noise.locked_run`, every source and none, 68,568 cycles, seed 20261):

| Kp/Ki | typ, every source | typ, no noise | fast, every source | fast, no noise |
|---|---|---|---|---|
| 16/32 | 7.41 ps, 0 losses | 6.19 ps | 9.66 ps, 1 loss | 8.42 ps |
| 12/32 | 6.77 ps, 1 loss | 4.75 ps | 8.99 ps, 2 losses | 6.24 ps |
| 14/32 | 6.99 ps, 0 losses | 5.06 ps | 9.13 ps, 1 loss | 6.83 ps |
| 14/48 | 7.08 ps, 0 losses | 4.52 ps | 9.20 ps, 0 losses | 6.34 ps |
| 12/64 | 7.03 ps, 1 loss | 4.98 ps | 9.18 ps, 1 loss | 6.68 ps |
| 12/16 | | | 8.89 ps, 3 losses | 6.24 ps |
| 10/32 | | | 10.28 ps, 7 losses | 4.59 ps |
| 16/64 | | | 9.82 ps, 0 losses | 7.95 ps |

Every jitter figure is an estimate. No integer gear meets 8 ps at fast, where the bench's noise estimate of the ring (c2 2.3e4, against 1.1e4 at typ) sets the floor. Kp 14 with Ki 32 is the best setting that held lock at typ.

Full runs of `model.run.figures` (each about 75 to 90 s of CPU a corner):

| Attempt | Corner | jitter_int | jitter_frac | cold_lock | cold_lock_int | relock | relock_int | spur | edge failures |
|---|---|---|---|---|---|---|---|---|---|
| 37/64, 14/32 | typ | 6.99 ps | 24.49 ps | 14.496 µs | 6.752 µs | 1.680 µs | 1.816 µs | -16.8 dBc | 1 |
| 37/64, 14/32 | fast | 9.13 ps | 32.62 ps | 14.416 µs | 7.280 µs | 1.688 µs | 2.000 µs | -14.3 dBc | 2 |
| as above, capture skips the first decision | typ | 6.99 ps | 24.49 ps | 14.496 µs | 6.752 µs | 1.376 µs | 1.312 µs | -16.8 dBc | 1 |
| as above, capture skips the first decision | fast | 9.13 ps | 32.62 ps | 14.416 µs | 7.280 µs | 2.056 µs | 1.280 µs | -14.3 dBc | 2 |
| as above, capture skips the first two decisions | typ | 6.99 ps | 24.49 ps | 14.496 µs | 6.752 µs | 1.376 µs | 1.312 µs | -16.8 dBc | 1 |
| as above, capture skips the first two decisions | fast | 9.13 ps | 32.62 ps | 14.416 µs | 7.280 µs | 1.592 µs | 1.280 µs | -14.3 dBc | 2 |
| capture ends at a turn after 4 equal decisions, or after 64 cycles | typ | 6.99 ps | 24.49 ps | 14.496 µs | 6.752 µs | 1.376 µs | 1.448 µs | -16.8 dBc | 1 |
| capture ends at a turn after 4 equal decisions, or after 64 cycles | fast | 9.13 ps | 32.62 ps | 14.416 µs | 7.280 µs | 1.152 µs | 1.296 µs | -14.3 dBc | 2 |

Skipping three or four decisions gave the same relock times as two. At fast the relock to 19 + 1/5 at a release error of +8 DCO cycles still missed, with its lock flag at 199 cycles. There the first edges land near half a period late, and with the modulator's dither the decisions flipped at the 5th and 6th tracking cycles as well, so any fixed number of skipped decisions ended the capture too early. Ending the capture only at a turn that follows a run of equal decisions removes this, and the timeout keeps a release with almost no phase error from holding the integral for ever. A run of 6 gave the same relocks as a run of 4 in single sequences at both corners, so 4 is kept. The worst lock flags of the last rows are 1.208 µs (typ) and 0.976 µs (fast) in fractional mode.

Ki 64 in the fractional low gear lowered the fractional relock at typ from 2.160 to 1.680 µs (before the capture change) and cost 0.6 ps of fractional jitter. It did not move the cold start, as the control runs above predict.

A noise envelope for the band was tried and dropped. The band's half-width was widened to at least the largest deviation of the averaged error in a control run with the same noise, started locked at the preset codes. The worst fractional cold start at typ only fell from 14.496 to 14.016 µs, because the control's wander does not follow the run's wander closely enough, and it would have changed the measurement, so it is not kept.

The preset clamp was tried in the model alone. With the check count's preset clamped to 1 to 1022 instead of 0 to 1023, every edge case at typ ended as wanted, the target just inside band 0 included. The logic's `band_search` still clamps to 0 to 1023, so the model keeps the logic's clamp.

## Fix

The low gears are 37/64 (fractional) and 14/32 (integer), in `rtl/arubang_ctrl.sv`, `rtl/bin_regs.sv`, `benches/cosim/ctrl_cosim.sv` and `model/logic.py`. The high gear stays at 110/96. After a stored-code release the capture ends only at a change of decision that follows at least 4 equal decisions, or after 64 tracking cycles (`startup_seq`, and `Loop.falling_edge` with `CAPTURE_RUN` and `CAPTURE_CYCLES` in the model). The lock count is held while cal_fail is set or the integral is railed in an end band (model-lock-after-cal-fail.md). The logic bench gave 189 checks and `failures = 0` with these changes on the synthetic plant.

With them the misses left are the fractional cold start at both corners (the rule, see above), the integer jitter at fast (9.13 ps), the fractional spur (a stretch row) and the edge cases above. Every relock now meets 1.5 µs, the closest being the integer relock at typ (1.448 µs into integer 22 at a release error of +8 DCO cycles). The integer cold start at fast (7.280 µs) is within its limit. The logic bench gave 189 checks and `failures = 0` after each of these changes, with stored-code relocks at 72 to 113 cycles.
