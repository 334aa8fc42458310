# Follower sink headroom across the code range

## Failure

At the fast corner (ff, -20 °C, 2.625 V) the follower sinks of the ring reached 1.786 V of Vce at the lowest code (trim 0, band 0, fine 0), above the 1.6 V of npn13G2. Their collector is the follower output, one Vbe below VCC, and their emitter sits only about 0.07 V above VSS when the unit current is smallest.

## Fix

Each ring follower sink has a series rppd (w=1u l=15u, about 4 kohm) in its collector, and each output sink one of twice the width. The drop follows the unit current, so the sink sees the most of it where the current is largest. The base of the array also grew from 16 to 24 units (doc/notes/dco-trim-range.md), which raises the lowest code's unit current by half.

| Condition | Code 0, ring sink, largest | Code 0, output sink, largest | Code 59, ring sink, least | Code 59, output sink, least |
|---|---|---|---|---|
| typ | 1.449 V | 1.431 V | 0.367 V | 0.280 V |
| slow (105 °C, 2.375 V) | 1.321 V | 1.298 V | 0.108 V | 0.063 V |
| fast | 1.576 V | 1.560 V | 0.620 V | 0.541 V |
| slow_cold | 1.325 V | 1.310 V | 0.397 V | 0.302 V |
| fast_hot_low | 1.330 V | 1.306 V | 0.113 V | 0.069 V |
| typ, -20 °C, low supplies | 1.329 V | 1.314 V | 0.401 V | 0.313 V |
| typ, 105 °C, low supplies | 1.326 V | 1.303 V | 0.107 V | 0.064 V |
| fast, -20 °C, low supplies | 1.331 V | 1.316 V | 0.408 V | 0.328 V |

## Open issue

The limit holds at every code, but at the top code at 105 °C the sinks saturate at the bottom of the swing (0.06 to 0.11 V of Vce). The unit current there is about 5 times that of the lowest code at the fast corner, because the range spans 24 to 89 units and the bias current rises with temperature, so any resistor that removes 0.19 V at the lowest code removes about 0.9 V at the top. The ring still runs there (7.19 GHz and 0.317 V of ckv swing at fast_hot_low, schematic), and codes above about 40 are not used by a lock at 105 °C.

A cascode over each sink, with its base on helper_base, was tried in place of the rppd. It holds the sink itself near 0.65 to 0.8 V at every code and its cascode at 0.96 V at most, but at the top code at -20 °C with low supplies the cascode is left with 0.05 to 0.16 V at the bottom of the swing, because helper_base rises with Vbe as the follower output falls. Neither form keeps 0.3 V at both temperature ends, so the rppd stays. A sink bias that does not rise with temperature, or a smaller top code, is needed to clear it.

| Code 59, least Vce of the sink cascode (ring, output) | Cascode form |
|---|---|
| fast | 0.395 V, 0.309 V |
| slow | 0.220 V, 0.126 V |
| slow_cold | 0.143 V, 0.051 V |
| fast_hot_low | 0.250 V, 0.172 V |

## Runs

Schematic quick checks as described in doc/notes/dco-ring-vce.md (hand decks, `tran 4p 6n`, Vce after 1.5 ns), at code 0 and code 59 under every condition of the tables. The cascode form was run with an earlier unit current (xmcopy w=20u), about 5% above the shipped one.
