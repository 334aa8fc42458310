# Fixture nodesets slowed the extracted DCO at slow and fast

## Failure

The dco bench on the extracted DCO did not finish within its 30 minutes at the slow corner (66 of 67 runs, `signoff sim signoff/arubang.toml dco --corner slow`). Every run fell back to dynamic gmin stepping at slow and fast, and the last one to true gmin stepping.

## Cause

The fixture's nodesets, first taken from the schematic and then from the extracted cells at the typical corner, hold every net near its typical operating point. At 105 °C and at -20 °C the Vbe of every npn is about 0.2 V away from that point, so Newton starts far off and gmin stepping has to undo the nodesets first. The operating point of one run took 12.1 s at slow and 6.1 s at fast with the nodesets, against 3.9 s and 2.0 s without them. At the typical corner the nodesets saved 1.6 s a run (1.0 s against 2.6 s). These are hand runs of the dco bench's deck with its control part replaced by one `op`, extracted layout, not kept.

## Fix

The fixture carries no nodesets any more, and the loop script's own DCO decks, which already dropped them at other codes (doc/notes/loop-fixture-nodesets-slow.md), now use the fixture as it is. The frequency guess that sizes the transients was moved to the extracted DCO (1.81 GHz at band 0, 59 MHz a band, 165 MHz over the fine range).
