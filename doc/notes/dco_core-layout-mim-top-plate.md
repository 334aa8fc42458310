# Gate capacitor top plate left open

## Failure

LVS of the DCO core found the top plate of xcgate (cap_cmim, w=l=7u) on a net of its own, while load_gate lacked the capacitor. DRC reported a TopMetal1 notch at the same place. The other two capacitors, xcbias and xcref, matched.

## Cause

Each top plate is reached by a TopMetal1 strip above the MIM and a via stack down to Metal3. The strip started 0.04 um inside the MIM edge, which is where the cmim PCell puts its TopMetal1 for the 10 um and 5 um devices. For the 7 um device the PCell draws TopMetal1 0.35 um inside the MIM edge, so the strip missed the plate by 0.31 um.

## Fix

The layout script reads the TopMetal1 box of every cmim variant from the PCell and overlaps it by 1 um, so the strip no longer depends on the PCell's inset.
