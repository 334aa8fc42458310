# Bias core unbalanced over temperature

## Failure

With a diode-connected load on the reference side of the first amplifier stage, the unit current rose by 0.45%/K from -20 to 105 C instead of about 0.33%/K. The core collectors were 17 mV apart at -20 C and 21 mV apart at 105 C. This was seen in operating points of the bias bench circuit at the three temperatures, outside signoff.

## Cause

The diode drop falls with temperature while the drop across the resistor load on the other side rises with the PTAT tail current. The first stage had to unbalance to hold its two outputs together, and its input offset appeared as a collector imbalance in the core.

## Fix

Both sides of the first stage now carry equal resistor loads, and the second stage carries equal loads as well. The reference side then needs its own Miller capacitor, because without one it carries the full first-stage gain past the dominant pole. The unit current now rises by 0.33%/K and the collectors stay within 1 mV of each other at every temperature.
