# Fine DAC mirror well needs a tie at each end

## Failure

The first layout of dco_fine drew the reference mirror (xmpref and xmpcopy, eleven fingers of 2 um by 2 um) in one n-well with a single ntap1 at its left end. The kit's DRC deck then reported LU.a once, on the far fingers of xmpcopy.

## Cause

LU.a allows at most 20 um from any P+ diffusion in an n-well to an n-well tie. The two pmos side by side make a row about 28 um long, so the right-hand fingers of xmpcopy were about 29 um from the only tie.

## Fix

A second ntap1 (1 um wide, for NBL.a) is placed at the right end of the row, inside the same n-well and on the same VCC bus as the first. Every finger is now within 15 um of a tie and DRC is clean. If you lengthen the mirror or add units to it, keep a tie within 20 um of every finger.

Since the full scale was set to three coarse units (dco-fine-full-scale.md) the mirror has seven fingers, four in xmpref and three in xmpcopy, and both ties stay in place.
