# Relock slowed by the divider's release error

## Failure

In the model's relock sequence (24 + 5/48, 25.6, 19.2, integer 20 and back, from stored codes) and the integer sequence (24, 20, 25, 22, 24), the worst relock took 1.80 µs in fractional mode and 1.62 µs in integer mode, against 1.5 µs. These are from the model on the typical test parameters of `tests/cases/params_typ.json` (every noise source on with a fixed seed, low gears 37/32 and 12/8), before the logic had the capture rule below, with the final band then taken from the error without averaging. The worst cases were at release errors of +4 and +8 DCO cycles. With an exact release (error 0) every relock took under 0.5 µs.

## Cause

The stored codes already hold the right frequency, so the only error after a release is the phase error of the first division, up to 8 DCO cycles (2.7 ns at 3 GHz). The high gear slews it at about 50 ps a cycle, and during those 50 or so one-sided cycles the integral steps 1.5 LSB a cycle in the same direction. By the time the phase is caught, the integral is 70 to 80 LSB (about 13 MHz) off, and the loop overshoots and settles that error away before the lock count can run.

## Fix

After a release from stored codes, the filter takes no integral steps until the first change of decision, and the lock count is held at its start until then (`startup_seq` drives `capture`). The proportional path alone slews the phase, and the integral resumes from the stored code once the phase is caught. The model repeats this. Over both sequences and a release error from -8 to +8 DCO cycles the lock flag now rises within 0.89 µs in fractional mode and 0.92 µs in integer mode (`python3 -m model.run tests/cases/params_typ.json`, low gears 37/32 and 16/32). Counted with the settling of the phase, the integer relock takes 1.12 µs, and the fractional relock 1.68 µs, because of the tail after the shift (model-low-gear-tail.md). The cold start keeps the integral from the first cycle, because its preset comes from a count with up to half a count of frequency error.

An exact divider release would remove the phase error altogether and is worth building.
