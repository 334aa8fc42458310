# Shifter bias too slow at power-up

## Failure

The 4.4 GHz part of the divider bench (`signoff sim signoff/arubang.toml divider --corner typ`, schematic) stopped on a time step too small about 0.4 ns after the end of the 2 ns supply ramp. The device named in the message changed from run to run, once in bias_ptat and once in the tail of the modulus shifter.

## Cause

The cascode bias of cmos_to_cml was fed through 100 kohm into a 40 fF capacitor, so it took about 5 ns to come up. Until then the cascodes were starved and every shifter tail sat in deep saturation with about 10 mV across it. The saturated tails drew base current from vbn, and ngspice could not converge at the next ckv edge.

## Fix

The capacitor was removed. The diodes hold the bias node at a few tens of kilohm or less, so it settles within a nanosecond and moves by about 60 mV when a cascode switches. With the bias supply also ramped over 2 ns, bias_ptat still stopped once at the same place. That ramp is far faster than the 0.1 us to 10 us the bias is designed for, so the bench now holds the bias supply steady and ramps only the divider, its load and the ckv stand-in. The 4.4 GHz part then ran with no error and errors_4g4 = 0.

The bias supply is now steady together with the rest of VCC, and the fast part runs at 5.0 GHz (see divider-slow-start.md).
