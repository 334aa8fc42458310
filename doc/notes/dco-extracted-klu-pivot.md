# Extracted fine DAC stops the transient at its first step

## Failure

The first run of the drawn DCO (`signoff run signoff/dco.toml`, drawn deck, extracted layout) stopped every transient at its initial time point ("Timestep too small; initial timepoint", on the bias cell's top diode), at every corner. The operating point had converged, and the node voltages were the same as with the schematic.

## Cause

Swapping one extracted cell at a time for its schematic showed that the extracted fine DAC alone causes it, and only with its wiring capacitors. Without the 772 capacitors under 5 fF on the code lines and the mid nodes of the fine cells, the run went through. Those mid nodes are held only by sources of about 20 nA in weak inversion, so their rows of the matrix are nearly singular, and KLU with its default pivot threshold picks pivots too small to solve the first step. The sparse solver without KLU solved the same deck but took about twice as long.

## Fix

The DCO decks of `model/blocks.py` and `model/loop.py` set `pivrel=0.1` with KLU, and the extracted DCO then runs through its first step. The deck benches later moved to the sparse solver for another reason (doc/notes/dco-extracted-operating-point.md).
