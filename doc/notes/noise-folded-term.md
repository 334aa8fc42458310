# Folded term in the fractional jitter

The fine DAC settles differently after a code step up and after a step down, so the phase that a proportional step moves depends on its direction. In fractional mode the decisions follow the modulator's pattern, and the noise budget bounds what this asymmetry folds into the band by a term that the model adds to the time-domain jitter.

## The term

The term is a flat density of the output phase in band:

S_fold = (2π)² · ρe² · σ²(ΔN) / f_ref, in rad²/Hz, two-sided.

| Symbol | Meaning | Unit |
|---|---|---|
| ΔN(k) | first difference y(k) − y(k−1) of the modulator's output, over whole periods of its pattern from the cleared state | DCO periods |
| σ(ΔN) | rms of ΔN(k), 1.242 at N = 24 + 5/48 | DCO periods |
| 2π | output phase of one DCO period | rad |
| ρe | (τdown − τup) / (T_ref − τup − τdown), from the signed fine-step lags that the model bench measures | none |
| f_ref | reference frequency, 125 MHz | Hz |

The loop follows each change ΔN(k) of the divider's ratio with its proportional steps. When an up step and a down step move the divider phase unequally, a share ρe of each change is left over, about ρe · ΔN(k) DCO periods a reference cycle at the detector's input. Taken as a white sequence at the reference rate, a sequence of variance ρe²σ²(ΔN) has the two-sided density ρe²σ²(ΔN)/f_ref over −f_ref/2 to f_ref/2, which is the form of the term. It is read as two-sided because that is what a variance over f_ref gives, as for the modulator's own quantization noise. In band, L(f) therefore equals S_fold, and the one-sided density that the model integrates is 2·S_fold. Reading the term as one-sided would halve its power and lower its jitter by √2, so the two-sided reading is also the conservative one.

## Jitter of the term

The term enters at the detector's input, so it reaches the output through the closed loop H = L/(1 + L). The model (`noise.folded_jitter`) takes H from the linearised low gear of `model/linear.py`: Kp and Ki of the fractional low gear, the fine step of the code nearest the output frequency, the code applied half a cycle after the decision, and the detector gain √(2/π)/σt with σt the modulator's timing spread alone (0.41 DCO periods). Other noise only lowers the detector gain and narrows H, so this is the widest that the low gear gets. The jitter is

σ_fold = √(2·S_fold · ∫|H(f)|² df) / (2π · f_out),

with the integral from 100 kHz to 62.5 MHz over 4,000 logarithmic points, and it is added in quadrature to the fractional jitter of the time-domain run. On the model bench's parameters at typ, ∫|H|² is 4.13 MHz, because the low gear's bandwidth is about 2.8 MHz and |H|² peaks at 1.39 (1.4 dB) near 0.8 MHz. The integral grows with the fine step of the chosen code, from 3.36 MHz at slow to 4.95 MHz at fast.

The model bench prints the term and both fractional figures:

| Figure | Meaning |
|---|---|
| model.jitter_frac_ps | time-domain fractional jitter and the folded term in quadrature (the jitter_fractional row) |
| model.jitter_frac_time_ps | time-domain fractional jitter alone |
| model.folded_ps | the folded term alone |
| model.rho_e | ρe of the corner's measured lags |

A log line also gives the term and the total at ρe = 0.1, the value that the fine DAC is designed to stay under. The term scales with ρe, so its figure at 0.1 is the printed term times 0.1/ρe.

| Corner | ρe | ∫\|H\|², MHz | Time-domain, ps | Term, ps | With the term, ps | Term at ρe 0.1, ps | With it, ps |
|---|---|---|---|---|---|---|---|
| typ | 0.412 | 4.13 | 23.47 | 43.67 | 49.58 | 10.59 | 25.75 |
| slow | 0.358 | 3.36 | 19.66 | 34.22 | 39.46 | 9.56 | 21.86 |
| fast | 0.489 | 4.95 | 30.28 | 56.73 | 64.31 | 11.60 | 32.43 |
| fast_hot_low | 0.272 | 5.96 | 31.28 | 34.63 | 46.67 | 12.73 | 33.77 |

With the drawn fine DAC the term decides the jitter_fractional row (at most 36 ps), which is missed at every corner. At ρe 0.1 the row is met at every corner with 2.2 ps left at fast_hot_low. Read as one-sided, the term would be √2 smaller (30.9 ps at typ and 40.1 ps at fast), and the row would still be missed.

## The loop folds less than the term

The time-domain model carries the asymmetry itself, because it steps the ring with the measured lags of each direction. Two of its noiseless runs tell how much it folds: one with the measured lags and one with both lags set to their mean (equal settling), each 65,568 cycles of N = 24 + 5/48 in the low gear. If the loop folded as the term says, the run with the measured lags would sit at the term's level in band. On the model bench's parameters at typ (ρe 0.412), the term gives L = −70.8 dBc/Hz, while both runs read −83.4 dBc/Hz from 100 kHz to 1 MHz, so the in-band level did not rise at all with the asymmetry. The asymmetry raised the noiseless jitter from 17.70 to 21.02 ps, and since the two runs agree from 100 kHz to 1 MHz, that rise comes from above 1 MHz. A sign detector takes only the sign of its input, so the folded share is smaller than the linear bound assumes, and the term stays a bound that is added on top of the run.

The same two runs read −82.9 and −83.5 dBc/Hz at slow and −83.4 and −83.2 dBc/Hz at fast, against −72.0 and −69.3 dBc/Hz for the term.

These figures come from `signoff sim signoff/arubang.toml model --corner CORNER --out local_runs/model-CORNER` at typ, slow and fast, from `make crossing-model` at fast_hot_low (runs/crossings_model.md), and at typ from `model.run.figures` on the typ run's params.json with two workers and from the model bench run of `make plant` (build/plant), which gave the same figures. The runs are model figures on block measurements of the extracted DCO cells and the other blocks' schematics, and every noise figure is an estimate.
