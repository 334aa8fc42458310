# Band table read from settled codes

## Failure

The dco bench ran 67 transients a corner, each from its own operating point, and read each code two periods after the ring's start kick. At the typical corner the run took about 590 s of CPU (`signoff sim signoff/arubang.toml dco --corner typ`, extracted DCO, process time of the run on commit afcb637, whose deck printed no CPU record), and the operating points took about 60% of it. Against a settled read of 20 periods in the same setup (see below), its 64 band ends came out 0.32% low on average, from 0.60% low to 0.19% high, because the ring had not settled from its start.

## Cause

The ring needs about 3 ns after its kick, or after a one-unit band step, before its frequency holds within 0.03%. After a band step its frequency moves only after about 0.8 ns and then rings with a period near 1.4 ns. A step down rings longer than a step up. A full-scale fine step overshoots by about 8% of the step and needs about 8 ns. The time step adds its own error, about -0.19% at 50 steps a period and -0.05% at 100.

## Fix

The deck (`benches/dco.sp`, written by `benches/gen/dco_deck.py`) runs four transients: bands 0 to 15 and 16 to 31, at fine 0 and at full fine. Each starts from one operating point at its first code, and its band lines follow PWL schedules set before the `tran`, so the band steps up by one unit every hold. A hold is 3 ns of settling and then 7 periods at 0.85 of the fixture's frequency guess, the slowest corner. The frequency is read over the first 6 whole periods of the window, and a read that does not fit its window fails the bench. The time step gives 50 steps a period at 1.18 times the guess of the run's fastest code, the fastest corner, so slower codes get more. The first run starts from the operating point without the kick, so that `start_ns` keeps its meaning, and the others start with it. The deck prints `halves_pct`, the largest difference between the frequencies of the first and second halves of a window.

The settling was chosen from a reference run at typ of the same codes with 3 ns of settling and 20 periods, in one transient with a fine step in the middle (1654 s of CPU, hand run of the signoff-written deck with the new control block, extracted DCO). Taking its second ten periods as the settled frequency, reads that start after the settling below deviate by:

| Settling | Periods | Largest deviation | RMS deviation |
|---|---|---|---|
| 1.5 ns | 6 | 0.149% | 0.074% |
| 2 ns | 6 | 0.150% | 0.078% |
| 3 ns | 4 | 0.089% | 0.027% |
| 3 ns | 6 | 0.077% | 0.023% |
| 3 ns | 20 | 0.025% | 0.008% |

Most of the larger deviations come from the codes that followed a step down. On steps up alone, 3 ns and 6 periods give 0.025% at most.

The new deck at typ (`signoff sim signoff/arubang.toml dco --corner typ`, extracted DCO) reads every band end within 0.10% of the 20-period reference (0.03% low on average), which is well under what the rows need: a 0.1% error moves the overlap by about 3 points, against 44 points of margin, and the range rows hold 6% or more. Its largest `halves_pct` is 0.10%, the noise of three-period halves.

| Figure | Before (afcb637) | 20-period reference | New deck |
|---|---|---|---|
| f_low_ghz | 1.8068 | 1.8069 | 1.8062 |
| f_high_ghz | 3.7721 | 3.7879 | 3.7881 |
| overlap_pct | 64.01 | 65.40 | 64.47 |
| band_step_mhz | 58.475 | 59.021 | 59.038 |
| fine_lsb_khz | 161.73 | 165.36 | 164.57 |
| dco_vcc_ma | 2.6169 | 2.6193 | 2.6179 |
| start_ns | 1.992 | 1.611 | 1.615 |
| CPU | about 590 s | 1654 s | 916 s |

f_high, band_step and fine_lsb rise because the old reads of the upper bands and of band 16 sat on the start-up ripple. start_ns moves with the time step of the first run (6.3 ps against 11 ps), on which the start from the operating point alone depends. dco_vcc_ma is now the mean of the DCO current over the windows of band 16 at fine 0 and full fine, in place of a run at fine 512, and agrees with it within 0.04% at typ.

At the three corners the new deck gave these figures (`signoff sim signoff/arubang.toml dco --corner CORNER`, extracted DCO), beside those of the CI run of commit 6a4954c with the old deck.

| Corner | f_low_ghz | f_high_ghz | overlap_pct | halves_pct | CPU |
|---|---|---|---|---|---|
| typ, old deck | 1.807 | 3.772 | 64.01 | | |
| typ | 1.8062 | 3.7881 | 64.47 | 0.10 | 916 s |
| slow, old deck | 1.636 | 3.390 | 60.93 | | |
| slow | 1.6385 | 3.3882 | 61.22 | 0.19 | 734 s |
| fast, old deck | 2.059 | 4.367 | 67.35 | | |
| fast | 2.0540 | 4.3944 | 66.67 | 0.06 | 1018 s |

The three runs took 44.5 core-minutes, against about 60 for the old deck in CI. The operating points no longer cost much, but the settling after each code step costs about as much simulation as the operating point it replaces, and at typ the new deck takes more CPU than the old one. A read of 20 periods on every band end, after the same settling, takes about 1,400 to 1,650 s at typ.

The fine-code monotonic check of the old deck moved to the dac bench (dco-fine-dac-check.md).

The drawn deck (`benches/dco_drawn.sp`, `signoff/dco.toml`) still reads its two codes two periods after the kick, each from its own operating point with the sparse solver, and now prints its CPU record. It took 82 s at typ, 96 s at slow and 80 s at fast (`signoff sim signoff/dco.toml drawn --corner CORNER`). The same reads after 3.5 ns of settling over 6 periods gave 1.8054 and 3.7878 GHz at typ against 1.8105 and 3.7721 GHz, but took 176 s, which would put the drawn DCO's configuration over its 12 core-minutes.

The four-transient deck has since been replaced by one DC sweep of the band ends' supply current and eight calibration reads of 20 periods (dco-bench-current-map.md).
