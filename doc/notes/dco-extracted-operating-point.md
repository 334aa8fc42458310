# Extracted DCO misses operating points under KLU

## Failure

With the extracted cells and KLU (pivrel=0.1), three runs stopped on their operating point, where dynamic gmin stepping, true gmin stepping and source stepping all failed: the ninth calibration transient of the model bench at the fast corner (code index 8, a fresh run of that transient alone failed too), and mismatch sample 20 of the buffer bench at the slow corner. The warnings name the internal nodes of the segmented rppd chains in the core (the 200 um bleed resistor drawn as eight segments) and the bias cell's npn.

## Cause

Not found. The same decks converge with the sparse solver, and the model bench's run also converged under KLU with rshunt=1e9, gmin=1e-10 or cshunt=1e-17, while the buffer sample did not converge with cshunt. The schematic, with one rppd for each resistor, never showed it.

## Fix

The buffer, drawn and crossings decks use the sparse solver. It costs about 1.6 times the CPU of KLU on the drawn deck (26.6 s against 16.6 s) and 1.5 times on a buffer sample (hand runs of the decks that signoff wrote, extracted layout, not kept). The dco and power benches keep KLU, because with the sparse solver the dco bench's 67 runs at the slow corner would take about 55 minutes against 17 with KLU, and the power deck's 200 ns at the fast corner did not finish in 30 minutes against 12.5 minutes at typ with KLU. Under KLU the dco bench ran through at every corner on the extracted cells, and the power deck found its operating point at every corner; the dco bench may take 45 minutes. The loop script also keeps KLU for its DCO decks, and runs a deck once more with the sparse solver when it fails, which it says in its log.
