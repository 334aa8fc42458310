# Fine DAC mid nodes kicked the ring at every code step

## Failure

On the extracted DCO, a fine-code step of 110 LSB showed a lag of -4.3 ns, against -0.7 ns on the schematic. The extracted netlist of dco_fine gave every MSB cell's mid node (msb0_mid .. msb62_mid) 5.9 to 9.1 fF of wiring, 8.4 fF on average. Most of it went to VSS (6.6 fF on msb30_mid) and to fine_gate (1.7 fF).

## Cause

When a cell is switched on, its mid node rises by about 0.2 V, and that charge is drawn from `tail` at once. The ring therefore gains phase on every step up, and on a step down it loses phase while the 320 nA of the cell slews the node back. The lag grows with the capacitance of the mid node. In the first layout, the eight drains of each 16-finger strip were joined by a Metal1 bus 0.3 um wide along the whole strip (about 40 um). That bus lay 0.3 um from the VSS bus of the next row and just above the poly that joins the gates.

## Fix

Each drain now rises through a via stack placed on its own diffusion to a Metal3 strap of minimum width (0.2 um), which runs over the strip to the steering pair. The Metal1 of a drain stops at its contacts, and the Metal1 bus is gone. The Metal3 tracks that cross the array (`tail` and the VDD line of the reference switch) are placed over tap rows, clear of the straps. Straps on Metal4 and Metal5 extracted about 0.2 fF and 0.4 fF higher than on Metal3, because they couple more to the straps of the neighbouring rows. The cell is still 247.3 um by 49.0 um. DRC is clean and LVS matches. The extracted wiring capacitance (sum of the Cw elements on each net) is:

| Net | Before | After |
|---|---|---|
| msb30_mid (middle of the array) | 8.81 fF | 4.21 fF |
| msb0_mid .. msb62_mid | 5.93 to 9.05 fF | 4.00 to 4.31 fF |
| lsb3_mid | 3.24 fF | 2.45 fF |
| tail | 35.0 fF | 35.0 fF |
| fine_gate | 772 fF | 739 fF |
| vbn | 45.0 fF | 42.1 fF |
| msb0 .. msb62, lsb0 .. lsb3 | 0.37 fF | 0.35 fF |

Of the 4.21 fF that remain on msb30_mid, 1.6 fF goes to VSS, 0.9 fF to fine_gate (mostly within the source devices) and 1.3 fF to the straps of the neighbouring rows. Note that the mid node also carries the junction and overlap capacitance of its three devices, which the layout does not change. With this layout the model bench measures a lag of -2.1 ns up and +1.5 ns down for the 110-LSB step at the typical corner (`signoff sim signoff/arubang.toml model --corner typ`), against -5.2 ns and +1.6 ns before.

## Redrawn cell

Since the dump switch is driven by the inverse code (dco-fine-step-asymmetry.md), mid no longer moves by 0.2 V at a code edge, and its capacitance matters much less than the coupling of the two gate lines into it. The inverse code runs on Metal3 from the inverter at the code edge to the dump gate, 0.75 um clear of the mid strap, and reaches the gate through a Metal2 riser. A short Metal3 stub on the code line beside the mid pad balances it. The extracted Cw elements give 0.073 fF from the inverse code and 0.056 fF from the code into msb34_mid, against 0.21 fF from the inverse code alone when its track ran 0.27 um from the strap. The wiring of msb34_mid adds up to 4.19 fF and that of tail to 39.8 fF. Each row now holds the inverter, the two thick-oxide switches in one ThickGateOx region on a shared mid diffusion, and the source strip, and the diode rows hold a tail switch held on. The cell is 247.3 um by 54.8 um.
