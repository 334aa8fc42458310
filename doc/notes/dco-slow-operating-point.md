# DCO operating point at the slow corner

## Failure

At the slow corner (ss, 105 °C, VDD 1.14 V, VCC 2.375 V) every operating point of the DCO fixture fell back to true gmin stepping and took 20 to 30 s of CPU, against 0.5 s at the typical and fast corners. The model bench solved 96 operating points for its tables alone, one for each band at fine codes 0, 512 and 1023, and its run at slow was stopped after 4 of them.

## Cause

At slow the direct Newton solution of the fixture does not converge from any starting guess that was tried, so ngspice always goes on to gmin stepping. With Sparse 1.3 the dynamic gmin stepping then fails as well, and true gmin stepping takes about 2100 iterations. With KLU the dynamic gmin stepping completes in about 1600 iterations (about 8 s). These starts were tried at band 16 and fine 512 with KLU:

| Start of the solve | Iterations | Result |
|---|---|---|
| fixture nodesets, taken at typ | 1636 | dynamic gmin stepping |
| nodesets of the same nets, taken from a converged solution at slow | 1636 | dynamic gmin stepping |
| no nodesets | about 2000 | true gmin stepping |
| itl1=1000, gminsteps=5 or 20, source stepping alone | | fails, or no faster |
| `optran` (100 ps steps for 100 ns), Sparse | 3368 | converges in 20 s |

The npn13G2 model reports "The temperature limiting function received NaN" during the gmin steps, and the first singular node is the thermal node of a level-shift transistor (`xdco.xcore.xqlr.t`). A better guess therefore does not help.

## Fix

The table points no longer solve an operating point each. Their code drivers follow a point index on the node `code_index`, ramping linearly from one point's levels to the next one's, and one dc sweep of that index in quarter steps walks through every point (model/blocks.py, `sweep_deck`). Each point starts from the solution before it, so only the first point needs gmin stepping. The points are taken band by band, with the fine code running up in even bands and down in odd ones, so that neighbours differ in one band line or in the fine code only. The swept currents agree with single operating points within 1 ppm. The 96 points then take 17 s of CPU at slow, gmin stepping included.

Every DCO deck without a `.noise` analysis now runs with KLU, so each of its remaining operating points (one for each transient) takes about 8 s at slow. The `.noise` decks cannot use KLU, and each of their operating points still takes about 29 s at slow.

The whole model bench (`signoff sim signoff/arubang.toml model --corner slow`) now writes its parameters at slow in 904 s of simulation CPU. Of that, the 13 operating points of the `.noise` decks take about 280 s and the 22 operating points of the other DCO decks (KLU, one for each dc sweep and transient) about 180 s, so the bench stays above its budget of about 8 minutes at slow (528 s at typ and 639 s at fast in the same runs, on a loaded machine).

Note that a dc sweep that follows a transient in the same ngspice session converges to a state that draws about 70 mA, so every dc sweep runs ahead of the transients.
