# Model bench divider delay on a settling bias

## Failure

The model bench measured the divider delay in two runs, at 2.5 and 3.3 GHz, each ramping VCC with the bias, and took the whole number of DCO periods in the delay as the one that brings the two residues closest. The loop bench's run of the same method showed that the bias was still settling through the measured divisions (vbn 1.07 to 1.01 V against 0.976 V settled), and that three periods at 2.5 GHz and four at 3.3 GHz lie only 12 ps apart, so a few ps between the two runs can move the delay by 1.2 ns (loop-divider-delay-alias.md).

## Cause

The two-run method was written before the divider was measured on a steady VCC, and nothing checked the second-best choice of whole periods.

## Fix

`divider_delay` in `benches/blocks/blocks.py` now calls the loop bench's `measure_divider`, which holds VCC and the bias at their operating point, steps ckv from 2.5 to 3.3 GHz in one transient and takes the whole periods from the division across the step. The model bench at typ (`signoff sim signoff/arubang.toml model --corner typ`, model on the extracted DCO and the schematic divider) moved from 992.6 ps to 1,011.9 ps (+1.9%). With that delay, and the run-to-run differences of the other parameters, the model's lock figures at typ moved as follows: cold_lock 16.592 to 14.432 us, cold_lock_int 7.264 to 7.304 us, relock 0.896 to 0.904 us, relock_int 1.248 to 1.112 us, jitter_int 6.60 to 6.63 ps, jitter_frac 23.05 to 23.04 ps. The lock times react to small parameter changes by far more than the parameters move (model-bench-cpu.md), which the pending row lock_band_rule describes.
