# Extracted fine DAC simulates three times slower

## Failure

The extracted netlist lists every MOS finger as its own device. The fine DAC has 1,279 source fingers of 0.25 um by 2 um, which the schematic writes as 67 devices with m, so the extracted DCO took 58 s for the two runs of the drawn deck against 17 s for the same netlist with the fingers merged (hand runs of the deck that `signoff run signoff/dco.toml` wrote at typ, extracted layout, not kept). Every closed-loop bench would have slowed by the same factor.

## Fix

`make extracted` runs `signoff extract` on the three drawn cells and merges the fingers that share all four nets, model, w and l into one device with m (`layout/merge_fingers.py`). The junction areas and perimeters of each group are summed and spread over m, and every wiring capacitor is kept. `signoff/arubang.toml` points each drawn cell's `extracted` key at `build/merged/CELL.spice`, which signoff matches against the schematic before it is simulated. The two netlists gave the same frequencies to five digits (1.81109 and 3.7838 GHz at band 0 and band 31, typical corner). `signoff/dco.toml` still simulates Magic's netlist as it is, so the drawn cells are judged on both.
