# Cycles bench over its 30 minutes

## Failure

`signoff sim signoff/arubang.toml cycles --corner typ`, run beside four other jobs on the 8-core machine, stopped at its 30-minute limit in the closed-loop run deck. The preroll deck before it had taken 187 s of CPU for 36 ns, and the run was spending a third of its CPU in the kernel.

## Cause

The transistor decks kept every node voltage and branch current of the whole top at each of about 17,000 time steps, although only ten vectors are written out. That is several hundred megabytes a run, and on a busy machine the kernel spent much of the run reclaiming memory. The preroll also repeated the first 28.7 ns of the run, which is a quarter of its steps, only to find the lock phase.

## Fix

Every closed-loop deck now saves only the vectors that it writes. The preroll and the run are one ngspice session. It stops at 25 ns, a planner in the loop script predicts the first divider edge after that time from the last one, its ratio and the DCO period, and the reference clock is set with `alter` before the transient resumes. At typ the planned first edge lies 0.13 ps from the one that the run's own divider edge gives, and the run checks this within 10 ps. Note that a `stop` written in a script that the deck sources never fires, so the deck sets its stops itself and the script only sets the clock and the stop time.

The DCO search now steps from band 15 by the measured band spacing and needs two transients at typ in place of five. The transistor preset interpolates between mid-scale and the end of the fine range on the target's side, and the settling run measures only the preset band.
