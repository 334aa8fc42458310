# Divider bench stopped at its first time point at the slow corner

## Failure

Once the bias took its first-stage cascodes (doc/notes/bias-npn-vce.md), the divider bench at the slow corner stopped at the first time point of its 3.0 GHz part, "Timestep too small; initial timepoint: trouble with xbias.xqtop", and both divider rows had no value (`signoff sim signoff/arubang.toml divider --corner slow`, schematic divider, drive table of the redrawn DCO). The typical and fast corners and the crossings at 105 °C ran.

## Cause

The operating point converges, and the failure is in the first step from it: the same deck with the earlier bias cell ran (0 ratio errors, release error -3.331 cycles). A Newton start from the operating point with gear integration, or with noopiter and gmin stepping, stopped in the same place. The bias alone, the buffer bench and the crossing bench start from the same cell at the same corner, so it is a numerical start of this deck, not a second state of the bias. The cause inside the solver was not found.

## Fix

The deck sets `.option rshunt=1e12`, a 1 pS conductance from every node to ground, which is far below any current of the divider or the bias (1 pA a volt). With it the slow corner runs and gives the same figures as with the earlier bias cell: 0 ratio errors and a release error of -3.3309 cycles (hand run of the generated deck, slow corner). A `.nodeset` of vbn was started too and not waited for.

The same run at ss, -20 °C and both supplies low also showed that a 5.0 GHz part which loses a division leaves the edge search's `found` measure unset, which voided the whole run and with it the 3.0 GHz figure. The deck already counts a missing edge as a wrong ratio, so the bench now lists `found` in may_fail.
