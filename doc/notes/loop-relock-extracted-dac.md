# Relock slower on the extracted DCO

## Failure

With the drawn DCO the model's relock times miss 1.5 us at every corner (fractional 2.160, 2.328 and 1.648 us, integer 2.064, 2.056 and 1.656 us at typ, slow and fast, model bench in the CI run of commit e859610, extracted DCO). On the schematic the fractional relock met the limit at typ and fast and the integer relock at typ and fast. The logic bench on the plant generated from the extracted DCO misses one stored-code relock (relock_release_late, second relock to 24 + 5/48) for the same reason.

## Cause

Two things set the time. The worst relocks start close to half a reference period late, and the high gear's step slews that at about 42 ps a cycle at typ and 33 ps at slow. The capture ended on its 64-cycle limit before the slew was done, and the integral wound up by about 30 LSB for the rest of it. Then, at the shift, the integral was loaded with the mean fine code of the high gear, about 20 LSB below the code that the low gear needs, and the averaged error rose by about 100 ps after the shift before it settled.

The offset at the shift comes from the fine step's asymmetry. A cell's mid node moves about 0.2 V when it is switched, so the ring's frequency overshoots on a step up and falls late on a step down. Both gain phase, in proportion to the step. The high gear turns with three times the step of the low gear, so its mean code must sit lower. The extracted fine DAC gives lags of -1.8 ns up and +1.7 ns down at typ (rho_e 0.44), against -0.7 and +1.2 ns (rho_e 0.26) on the schematic. With the schematic's lags the same logic gave 1.488 us (relock) and 1.696 us (integer relock) at typ, while the slow corner stayed at 2.424 and 2.056 us, where the capture limit dominates.

## Fix

The capture after a stored-code release runs for up to 128 cycles, ends at any turn from its 16th cycle on, and doubles the proportional step while it runs. At the shift after a stored-code relock the integral is loaded with the stored integral code, which the low gear found before. With both, the relock rows of the model are 0.952, 0.840 and 0.888 us (fractional) and 1.200, 1.264 and 1.056 us (integer) at typ, slow and fast, and the logic bench's relock_release_late passes. The attempts and runs are in attempts-relock_cold_start.md.
