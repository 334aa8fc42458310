# Forward-biased collectors in the CML cells

## Failure

At the fast_hot_low crossing the 3.0 GHz part of the divider bench once stopped in the hold pair of the cell 1 modulus latch (runs/crossings.md, ideal pulse drive). The latch inputs were then found to sit up to a swing into saturation, and the fix asked for was to move the modulus latch levels so that no npn13G2 of the divider is forward biased at its collector by a full swing.

A hand stress check of the bench at that crossing shows how far every device goes. It is the deck that `signoff sim runs/crossings.toml divider --corner fast_hot_low` writes, run by hand with every node saved, schematic divider, DCO output stage drive, before the shifter changes of divider-shifter-ramp.md. The figures are the largest base-collector voltage after the first 3 ns.

| Cell | Swing of q, l1, mo and s | Data and hold devices | Clock pair | Unit sources |
|---|---|---|---|---|
| cell 1 | 0.35 V to 0.39 V | 0.29 V to 0.40 V (xq3m) | up to 0.24 V | 0.06 V |
| cell 2 | 0.39 V to 0.43 V | 0.32 V to 0.43 V (xq4m) | up to 0.18 V | 0.14 V |
| cell 3 | 0.42 V to 0.47 V | 0.35 V to 0.46 V (xq4p) | up to 0.20 V | 0.11 V |

## Cause

Every gate input of the cell meets vref single-ended, so an input that is high must sit near VCC, more than half a swing above vref. The collector that it pulls down sits one swing below VCC. Every data device and every device of a cross-coupled hold pair is therefore forward biased by one swing of its own latch when it conducts, whatever latch drives it. This is the same in all four latches of all three cells, and the cell 1 modulus latch is not special.

The swing is 0.3 V at typ but follows the unit current, which bias_ptat makes proportional to absolute temperature (77 uA at slow_cold and 138.5 uA at fast_hot_low, runs/crossings.md). At 105 °C it is 0.35 V to 0.47 V. The scaled cells swing more than cell 1 because their tails run at a half and a quarter of the current density, so their VBE is lower and their tail current is above its share.

## Why the levels were not moved

The level budget at VCC 2.375 V does not leave room for it.

| Change | Result |
|---|---|
| mi, p, q and vref one VBE lower, through followers | The data emitters move to VCC minus two VBE. ckv from the DCO followers stays at VCC minus 0.79 V to 0.95 V, so the clock pair of cell 1 would be forward biased by about one VBE. |
| the same, with the clock one VBE lower as well | This is a third level. The tail collector would sit at VCC minus three VBE, which is below 0 V at -20 °C (VBE about 0.84 V at 77 uA) and about 0.2 V at 105 °C. |
| inputs lower by a fraction of a swing | An input still has to clear vref by about 0.1 V, and every millivolt taken off the data devices is added to the clock pair of cell 1, which is already at 0.24 V. |
| DC shifts between latches, by standing currents in the loads | Around any loop of latches (master and slave, or modulus, swallow, master and slave) the forward biases add up to one swing per latch, so a shift only moves them from one latch to the next. |
| any change to the hold pairs | A hold pair drives its own bases, so it sits at one swing of forward bias at any DC level. |

A CML latch on two levels with single-ended gates at this supply therefore keeps every conducting data and hold device at one swing of forward bias. The devices stay far from conduction of the base-collector junction (a VBE is still about 0.7 V at 105 °C), and the figure that can be lowered is the swing itself.

## At the cold end

At -20 °C the swing is smaller, but VBE is larger and the levels move down. At slow_cold, with the drive row of the slow corner put in by hand because the DCO has no drive there (divider-ratio-top.md), the data and hold devices stayed at or below 0.30 V of forward bias, while the unit sources of cell 1 reached 0.40 V, the converter sinks 0.50 V and the shifter tails 0.64 V. Their bases are on vbn, and their collectors sit below it there.

## Status

The latches of the CML cell are unchanged, and only the output follower sinks gained a collector resistor (divider-stress-check.md). With the DCO output stage drive, the bench runs clean at fast_hot_low at 25 and at 50 steps a cycle, with no ratio error in either part (divider-bench-cpu.md lists the runs), so the numerical stop no longer appears.

Two changes would lower the forward bias, and neither was tried. A tail current that does not rise with temperature, from a bias of its own for the divider, would hold the swing near 0.3 V at 105 °C, at the price of speed at the slow corner, which is also at 105 °C and where cell 3 has the least margin (divider-ratio-top.md). Loads of cells 2 and 3 shortened by about 10% and 17% would bring their swings down to that of cell 1 and their largest forward bias from 0.46 V to about 0.40 V, and would need the drive table measured again, because the table's digest covers spice/mmd_cml_cell.sp.
