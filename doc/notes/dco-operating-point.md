# Slow operating points in the dco bench

## Failure

With the real bias, divider cell 1 and output buffer in the dco bench, every run spent about 1100 Newton iterations (about 5 s) on its operating point before the transient started. Each run rebuilds its operating point because the codes change, so the 67 runs spent over five minutes on operating points alone.

## Cause

The direct Newton solution never converged from the default starting guess, so ngspice fell back to gmin stepping on every run. Nodesets on the DCO alone or on the bias alone did not help, and a partial guess converged at some codes and not at others.

## Fix

The bench carries nodesets for every net of the DCO, the bias, divider cell 1, the buffer and the bench itself, taken from a converged operating point at band 16 and fine 512. The operating point now converges directly in about 20 iterations at band 0, band 16 and band 31, and no run of the typical corner falls back to gmin stepping. A net that a later revision of a cell no longer has is skipped with a warning, and the run then falls back to gmin stepping, which is slower but gives the same result.
