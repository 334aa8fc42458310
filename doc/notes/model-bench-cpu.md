# Model bench CPU

## Failure

The model bench took 59 core-minutes over the three corners in CI against a target of 30 (pending row model_bench_cpu). At the fast corner KLU missed the operating point of one calibration transient (band 24, fine 512), and the whole dco_target deck ran again with the sparse solver (pending row klu_operating_point).

## Cause

The runs before the change are `signoff sim signoff/arubang.toml model --corner CORNER --out build/sim/model-before-CORNER` on commit ffae81b, model on the extracted DCO, four decks at a time. Their CPU, deck by deck, in seconds:

| Deck | What it runs | typ | slow | fast |
|---|---|---|---|---|
| dco_table | dc sweep of 96 codes, 6 rough transients | 45 | 58 | 61 |
| dco_target | dc sweeps, 10 calibration and target transients | 69 | 102 | 129 + 205 |
| dco_sense_noise | .noise of the sense node | 4 | 14 | 6 |
| dac_step | fine-code step up and down, 24 ns | 34 | 53 | 45 |
| isf | reference and kicked transients, 18 ns each | 53 | 89 | 68 |
| bias_noise | .noise at 12 frozen bias points | 89 | 133 | 47 |
| divider_0, divider_1, release | divider transients | 88 | 103 | 128 |
| detector | 19 transients of the bisection | 28 | 30 | 38 |
| comparator and reference decks | | 11 | 14 | 20 |
| Total simulation | | 423 | 596 | 746 |
| Python (model included) | | 36 | 36 | 32 |

The figures in CI were 2.4 times higher at typ (1,025 s), and the cause of that difference was not found. CPU time on this machine moves by up to 1.7 times with the load that other jobs put on the cores: the unchanged dco_target deck took 69 s in one typ run and 108 s in another. Compare decks from the same run, or run them side by side.

Three things set the cost.

- Every transient of the extracted DCO takes 6 to 12 ms a time step at typ, depending on the load, and the decks take 50 steps a DCO cycle. The steps are limited by the maximum step, not by the error control. The op of a table point (about 1,000 Newton iterations with dynamic gmin stepping, 2.6 s with KLU at typ) is 40 to 50% of a table transient, and far less of the longer dac_step and isf runs.
- The .noise decks need the sparse solver, whose op of the extracted DCO takes 5 to 11 s. Newton from zero fails for every op of these decks at every corner, and its 100 failed iterations took between a quarter and a half of an op at typ. bias_noise is 12 such ops, and the noise sweeps themselves take well under a second.
- At fast, one KLU op failed after 30 s of gmin stepping, source stepping and a transient op, and the rerun of the whole deck cost 205 s.

The model's own Python time is spent as follows (`model:` lines of the log, which now carry the CPU of each step, runs `build/sim/model-after-typ` and `build/sim/model-after-fast`):

| Stage | typ | fast |
|---|---|---|
| noise budget, runs with every source and noiseless runs | 5.4 s | 6.5 s |
| noise budget, runs with one source at a time (share table only) | 12.9 s | 14.5 s |
| cold starts, fractional and integer | 4.0 s | 3.8 s |
| relock sequences (the first one runs twice, once for each mode) | 10.8 s | 11.7 s |
| edge cases | 0.4 s | 0.4 s |

## Fix

The .noise decks set `.option noopiter`, so that the op goes straight to gmin stepping. The noise spectra of bias_noise agree with the old deck's to 1e-8 at typ and exactly at slow.

The table decks run through one function, `run_points`. Each transient reports how far short of its stop time it ended. When a deck fails under KLU, only the transients that did not reach their stop run again with the sparse solver, provided the sweeps are complete and the deck ran to its end. Otherwise the whole deck runs again, as before. A transient that stops short without an error also fails the deck.

## Results

The runs after the change are `build/sim/model-after-CORNER` (same command, commit ffae81b with this change in the working tree, model on the extracted DCO, one or two decks at a time). Their CPU as measured, in seconds:

| Corner | Simulation before | Simulation after | Python before | Python after |
|---|---|---|---|---|
| typ | 423 | 518 | 36 | 34 |
| slow | 596 | 466 | 36 | 35 |
| fast | 746 | 533 | 32 | 38 |
| Sum | 1,765 | 1,517 | 104 | 107 |

The load differed between the runs. In the typ run after the change the unchanged decks took 1.0 to 1.6 times their earlier CPU (dco_target 108 s against 69 s, isf 84 s against 53 s), and in the slow run 0.7 to 1.0 times. Measured with the same load, the change saves:

| Change | typ | slow | fast |
|---|---|---|---|
| rerun of the failed transient only (dco_target_sparse) | | | 205 s to 21 s |
| `noopiter` in bias_noise, old and new deck side by side | 88 s to 74 s | 104 s to 81 s | not measured |

That is about 12% of the bench's CPU over the three corners, far from the half that the budget asks for.

The figures moved as follows:

| Figure | typ before | typ after | slow before and after | fast before | fast after |
|---|---|---|---|---|---|
| jitter_int_ps (estimate) | 6.60161 | 6.61098 | 5.41741 | 7.92363 | 7.76289 |
| jitter_frac_ps (estimate) | 23.0459 | 23.0459 | 18.9924 | 30.11 | 30.236 |
| cold_lock_us | 16.592 | 16.592 | 15.16 | 15.952 | 15.952 |
| cold_lock_int_us | 7.264 | 7.264 | 7.192 | 7.296 | 7.296 |
| relock_us | 0.896 | 0.896 | 1.096 | 0.888 | 0.888 |
| relock_int_us | 1.248 | 1.248 | 1.296 | 1.088 | 1.088 |
| spur_dbc (estimate) | -17.3702 | -17.3702 | -19.5944 | -15.1079 | -15.1087 |
| edge_case_failures | 0 | 0 | 0 | 0 | 0 |

Every parameter of params.json stayed within 1e-5 of its old value. At slow the noise coefficients moved by under 1e-9 and the figures not at all. At typ the ring's noise coefficients moved by up to 5e-7, because the ops converge by a different path. At fast 9 of the 10 dco_target transients now run under KLU instead of the sparse solver, which moved the band table by under 1e-6, and the current-path noise moved by 6e-6. The integer jitter at fast fell by 2.0% because its low-gear run at the fixed seed no longer loses lock once, and the fractional jitter at fast rose by 0.4%. The model's figures are that sensitive to their parameters: in the typ run with nodesets (attempt 1 below, `build/sim/model-seeded-typ`), a change of 6e-4 in dco_flicker_c3 moved jitter_int_ps to 6.640 and relock_int_us from 1.248 to 1.128 µs. Compare the parameters, not the figures, when you judge a change of the bench.

## Attempts

1. Every op of the isf, bias_noise and dco_sense_noise decks was started from the noise point's op (a `.nodeset` of every circuit node, written by the dco_target deck's sense sweep). At typ and fast the ops then converged in a few iterations, and bias_noise fell from 89 to 28 s (typ) and from 47 to 9 s (fast), with the same collector noise to three digits. At slow (105 °C) Newton still failed from the seeded start, and the seeded gmin stepping took far longer: bias_noise took 415 s against 133 s (`build/sim/model-seeded-slow`). The device-internal nodes of the OSDI models cannot take a nodeset ("Nodeset on non-existent node"), so Newton starts them from zero, and the HBT model's temperature limiting reports a NaN during the ops at slow, seeded or not. The cause of the slow seeded ops was not found, and the nodesets were dropped.
2. One transient through several table points, with the codes on a PWL schedule set before the tran, saves the op of each point but not its settling. After a fine-code step the frequency settles with a lag of about 1.8 ns and an overshoot (dac_step deck), so a point would need an estimated 6 ns after its code changes to settle within 100 ppm, longer than an op and the 9 cycles of a fresh start. The table's points also span 1.8 to 3.8 GHz, and one maximum step for all of them changes the integration error from point to point: at typ, band 18, fine 600 ran 1,400 ppm faster at 100 steps a cycle than at 50 (hand runs of the dco_target deck, not kept).
3. Nodesets of the bias and core nodes only, taken from another code, made the op at band 0, band 31 and band 18 fine 519 two to four times as slow.
4. `.option noopiter` under KLU saved 3% of the dco_table deck, because KLU's failed iterations are cheap. The KLU decks keep Newton from zero.
5. A kick spacing of 1.45 cycles instead of 2.45 would cut the isf deck by a third, but the impulse sensitivity changed by 36% in rms (typ, same deck otherwise), so the spacing stays.

The table transients measure a ring that still rings. In a 30 ns run at band 18, fine 600 (typ, hand run of the dco_target deck), the frequency over four cycles was 500 to 1,200 ppm off its value over the last 40 cycles after 9 to 11 cycles, within 50 ppm only after about 19 cycles, and it drifted by another 50 ppm between 6 and 13 ns. The kicks of the isf deck start 6 cycles after the op, inside this ringing.

## Still open

Most of the bench's CPU is transient work at 50 steps a cycle over the windows that each measurement needs, and the changes above leave it as it was. The model could skip the budget's single-source runs unless the share table is wanted (13 to 15 s a corner) and run the first relock sequence once for both modes (about 4 s a corner).

After gmin and source stepping fail, ngspice 45 tries a transient op, and a transient op that ends without an error is taken as the op. In a hand run of the bias_noise deck at typ, `optran 0 0 0 100p 100n 0` finished successfully with vbn at 0.9830 V, where the op is at 0.9764 V. A deck whose op takes that path passes the benches' error scan.
