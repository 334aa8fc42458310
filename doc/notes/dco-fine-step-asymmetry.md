# Fine-code steps settle unequally up and down

## Failure

The model bench steps the fine code by a high-gear proportional step (110 LSB) up and, 6 ns later, back down, through the fixture's 1 kohm drivers with 30 ps edges, and compares the ring's phase with that of an instant frequency step. The first fit of a first-order time constant came out negative for the step up, because the ring frequency overshoots to about three times its final change within a nanosecond, while after the step down it stays high for two to three cycles before it falls. A first-order settling with one time constant cannot describe either.

## Cause

Not investigated yet. The overshoot on the rising code and the delay on the falling one point at charge that the steering switches' gate edges couple into `tail` and `fine_gate`, which dco-fine-gate-kick.md reduced but did not remove for a step of seven MSB cells at once. The ring also keeps a frequency ripple of about ±0.1% for tens of nanoseconds after its start kick, which limits how well a single step can be measured.

## Fix

The bench now reports the lag of each step, the phase lost against an instant step divided by the frequency change, as `dac_tau_up_s` and `dac_tau_down_s`. For first-order settling this is the time constant plus any pure delay. A negative lag means that the ring gained phase on an instant step. The difference between the two lags is the sequence-dependent asymmetry that the loop model needs, so the model must accept a negative value (model-signed-fine-lag.md). The figures come from `signoff sim signoff/arubang.toml model` on the schematic. The step is taken around the code that the bench picks for 3.013 GHz, and the lags move with that code.

| Corner | Step | Lag up | Lag down |
|---|---|---|---|
| typ, earlier run | band 14, fine 502 to 612 (3.0032 to 3.0236 GHz) | -1.013 ns | 1.141 ns |
| typ | band 14, fine 448 to 558 (3.0014 to 3.0221 GHz) | -0.736 ns | 1.223 ns |
| fast | band 8, fine 355 to 465 (2.9998 to 3.0265 GHz) | -1.799 ns | 1.109 ns |
| slow | band 20, fine 427 to 537 (3.0058 to 3.0209 GHz) | -0.189 ns | 1.265 ns |
