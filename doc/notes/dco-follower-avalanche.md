# Fine DAC step too large from follower avalanche

## Failure

After the gate follower of the fine DAC was raised to about 200 uA, the LSB read 54 nA instead of 20 nA in the DC check of the DAC (scratch deck, typical corner), and the fine full scale was more than twice three coarse units.

## Cause

The follower collector sat on VCC, 2.3 V above its emitter on fine_gate. At that Vce the npn13G2 avalanches, and the holes leave through the base: the base current turned negative, about -3 uA, and flowed into the diode that sets fine_gate. The diode then carried 3.7 uA instead of the 0.6 uA copy, and every source unit followed it.

## Fix

The follower collector now sits on VDD, which keeps its Vce near 1 V. The reference npn of the DAC got a diode above its collector for the same reason, since its Vce was 1.85 V. The diode of 256 source units now carries about 5 uA, so the follower's normal base current of about 0.2 uA costs only 4% of the full scale. The DC check gives 20.3 nA per LSB and 0.76 LSB at the step from fine code 15 to 16.

## Later change

The fine DAC was redesigned later (doc/notes/dco-fine-full-scale.md). Its diode is now 16 MSB cells under held-on tail switches, and the gate follower runs at about 50 uA, so its base current is 0.5 to 2.9% of the diode current over the corners. The figures above describe the earlier cell.
