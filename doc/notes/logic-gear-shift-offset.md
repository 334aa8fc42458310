# False loss of lock after the gear shift

## Failure

In the logic bench on the synthetic plant, the cold start with its target at fine code 93 of band 16 and a count phase of 12 DCO cycles locked at cycle 721 and lost lock 64 cycles later, although the phase never moved by more than 0.6 DCO cycles.

## Cause

At the shift the integral code was about 9 LSB above the code that the loop needed, because the high gear's limit cycle spends more cycles on one side. The low gear's integral (8/64 LSB a cycle) needs about 70 cycles to return that, so early decisions outnumbered late ones through the blank. A run of 16 early decisions that started inside the blank was still counted when the blank ended, and loss of lock was asserted on the first cycle after it. The same run of decisions appeared in integer mode and on a plant generated from the model's test parameters, with up to 20 LSB of error.

## Fix

At the shift the integral is loaded with the mean fine code of the 32 cycles that declared lock, which is the code the loop held on average. Decisions made during the blank no longer count toward a run, so a run needs 16 equal decisions after the blank. All 48 sweep cases then held lock.

## Bench

`python3 benches/logic/run_logic.py --only sweep --plant build/logic/plant_synthetic.txt`, logic view.
