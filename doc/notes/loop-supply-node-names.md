# Dead ring in the DCO table deck

## Failure

In the first DCO table deck of the loop script, the ring did not oscillate. ckv sat at 1.02 V on both sides and the deck drew 2.5 mA from VCC.

## Cause

The deck named its supply nets vcc and vdd. ngspice replaces a node named like a parameter with the parameter's value from the 100th node of an instance line on, and the dco instance has 107 nodes, so the DCO was left without its supplies. The same would happen inside pll_analog, whose dco instance lists VCC and VDD as its 106th and 107th nodes.

## Fix

The loop decks name their supplies vcc_rail and vdd_rail, and pll_analog takes VCC_RAIL and VDD_RAIL as its supply ports. The ring then runs at 3.057 GHz at band 16, fine code 0.
