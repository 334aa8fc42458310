# Bias pin columns that share an x

## Failure

The first drawing of the cascoded core failed LVS (`signoff extract signoff/dco.toml dco_core`): 45 npn13G2 in the layout against 46 in the schematic, and ref_diode unmatched, with two extra rppd ends on VCC. The first DRC run (`signoff run signoff/dco.toml --only drc`) then reported three Metal2 areas under 0.144 um², one in each stage at the tail resistor head.

## Cause

Every bias pin reaches its channel track on a Metal3 column at its own x. A resistor pin runs down from the resistor row to its track, and an npn pin runs up from the npn row to its track, so two columns at the same x overlap wherever the npn's track lies above the resistor's. xrcasc was first placed at x = 66.0, so its VCC column at 66.2 ran over the emitter column of xqdiode at 66.15 (ref_diode), which shorted ref_diode to VCC and made LVS merge xqdiode away.

The tail resistor's head was reached by a Metal2 jog of zero length, which left only the 0.3 um by 0.3 um via pad on Metal2.

## Fix

xrcasc now stands in the slot that xrload left free (x = 16.8), where no npn pin column is within 0.6 um, and xrcasct stands right of the rail drops. The tail resistor head is tapped by an upright tap (0.25 um by 0.6 um of Metal2), as the sink resistors are. LVS then matched uniquely and DRC found nothing in the three cells.
