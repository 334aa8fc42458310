# Segmented bias resistors read about 1% high

## Design

The bias resistors of the DCO core from 30 um to 200 um long are drawn as rppd PCells with several segments in series, because a single straight body would be taller than the core. The PCell's l is the length of one segment, so each resistor is drawn with segments whose lengths add up to the schematic length. The 9 um units (xrunit, xrtrep and the degeneration resistors of the ring) stay straight, like the devices they are matched to.

| Device | Schematic | Drawn |
|---|---|---|
| xrhelp | w=0.5u l=30u | 2 segments of 15 um |
| xrbleed | w=0.5u l=200u | 8 segments of 25 um |
| xrtop | w=0.5u l=74u | 4 segments of 18.5 um |
| xrbottom | w=0.5u l=61u | 4 segments of 15.25 um |
| xrdiode | w=0.5u l=160u | 8 segments of 20 um |
| xramp | w=0.5u l=42u | 2 segments of 21 um |
| xrload | w=0.5u l=75u | 4 segments of 18.75 um |
| xrlsr, xrlst | w=1u l=90u | 4 segments of 22.5 um |

The extracted netlist lists every segment as its own rppd with the drawn w and segment length, and the lengths of each chain add up exactly to the schematic length. LVS merges the chains and does not compare resistor bodies, so check the lengths in the extracted netlist whenever a resistor changes.

## Caveat

Every segment brings its own two contact heads, which the kit's model adds as an end resistance of 35e-6/w ohm m each. A chain is therefore slightly above the single schematic device. In a hand-run operating point of the resistors alone at the typical corner (not kept), 8 segments of w=0.5u give 102.68 kohm against 101.70 kohm (+0.96%), and 4 segments of w=1u give 23.40 kohm against 23.19 kohm (+0.91%). The operating point of the extracted core agrees with the schematic within 1.2 mV on every node that was compared (replica and amp_tail move most).
