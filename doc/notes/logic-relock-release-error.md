# Stored-code relock slowed by the release error

## Failure

With the divider's release error moved to +8 and -8 DCO cycles (the bench's `release_extra` on the synthetic plant), stored-code relocks in the relock sequence took up to 183 cycles, and those to 19 + 1/5 and integer 20 did not lock within 187 cycles (1.5 us). At the plant's own -4.65 cycles they took 101 to 131 cycles.

## Cause

The stored codes already hold the right frequency, so the only error after the release is the phase of the first division. The high gear slews it for about 50 one-sided cycles, and the integral winds up by 1.5 LSB a cycle meanwhile, so the loop overshoots in frequency before the lock count can run. The model met the same case (model-relock-windup.md).

## Fix

After a release from stored codes, the integral takes no step and the lock count is held at zero until the first change of decision. The proportional path alone removes the phase. Every stored-code relock then locked within 72 to 116 cycles at release errors of -8, -4.65 and +8 cycles. Cold starts and searches are unchanged.

## Bench

The logic bench groups relock and release, logic view.
