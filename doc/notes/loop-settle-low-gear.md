# Settling run on an old low gear

## Failure

The settling run (`signoff sim signoff/arubang.toml settle --corner typ`, behavioural DCO and divider) ran its 192 cycles after the gear shift with Ki 8 in the low gear, while the logic's low gear in fractional mode is Kp 37, Ki 64.

## Cause

The settling top in `benches/behav/dco_divider.v` set KP_HIGH, KI_HIGH, KP_LOW and KI_LOW of the co-simulated logic from its own parameters, and these had kept the gears of the first logic (Ki 8 in the low gear). The gears were later changed in `rtl/` and in `benches/cosim/ctrl_cosim.sv`, but not there.

## Fix

The settling top no longer sets the gears, so the logic runs with its own. The settling figure at typ moved from -23.06 to +11.28 ppm in the run that also carried the bench changes of loop-bench-cpu.md, so the share of each change in that move was not separated.
