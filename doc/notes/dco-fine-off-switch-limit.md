# Fine DAC switches exceeded the lv limit against tail

## Failure

The steering switch of a cell whose code is low had its gate at 0 V and its drain on tail, so it saw Vgd equal to the tail voltage. Over the corners and bands tail runs from 0.70 to 1.25 V (1.254 V at the fast corner), 46 mV from the 1.3 V limit of an sg13_lv device. Its drain-to-bulk junction saw the same voltage whatever the code.

## Cause

Tail is set by the core (the sense mirror's gate one Vbe above it), not by the DAC, and any lv device with a terminal on tail sees the whole tail voltage against its bulk at VSS. Lifting the off gate alone would not help that junction.

## Fix

Both steering switches are now sg13_hv_nmos devices, so the only DAC devices on tail are thick-oxide switches. The lv devices of the DAC see at most the supply: the cell sources stay under 0.55 V, the diode's sources under 0.46 V, and the inverters and the reference switch see VDD, as every 1.2 V logic gate does. The table gives the largest voltage across any terminal pair (Vce for the npn) from a DC operating point of the schematic cell, swept over tail at 0.6 and 1.3 V, fine codes 0, 511 and 1023, and nine conditions: typ, slow and fast at their own supplies and temperature, and tt, ss and ff at -20 and 105 °C with VDD 1.14 V and VCC 2.375 V. The figures come from a scratch operating-point deck, not from a project bench.

| Device | Largest voltage | Where |
|---|---|---|
| xmsource, cell sources (lv) | 0.549 V, drain to source | fast, tail 1.3 V |
| xmsource, diode sources (lv) | 0.456 V, drain to source | fast |
| xminvn, xminvp, xmrefsw (lv) | 1.26 V, the supply | fast (VDD 1.26 V) |
| xmpcopy (lv) | 1.043 V, drain to source | ff, 105 °C |
| xmpref (lv) | 0.577 V, drain to source | slow |
| xmon, cell tail switch (hv) | 1.30 V, drain to bulk | tail 1.3 V |
| xmoff and the diode's tail switches (hv) | 1.26 V | fast |
| xqref, xqgate (npn) | 1.154 V, 1.094 V of Vce | fast |
| xqdrop, xqrefdrop (npn) | 0.767 V, 0.774 V of Vce | ss, -20 °C |
