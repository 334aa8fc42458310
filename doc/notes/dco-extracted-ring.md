# Extracted ring at 0.83 of its schematic

## Design

The range was centred on the schematic with wire loads estimated from the floorplan, and range_trim was kept to re-centre it once the ring was drawn. The drawn ring carries 8 to 14 fF of wiring on each collector and ring route, against the estimates of 2.0 and 6.4 fF, mostly in the npn13G2 cells' own metal (doc/notes/dco_core-layout-ring-coupling.md).

## Result

The dco bench at the typical corner (`signoff sim signoff/arubang.toml dco --corner typ`) gave these frequencies on the bare schematic (`--schematic`, no wire loads) and on the extracted cells.

| Band, fine code | Schematic (GHz) | Extracted (GHz) | Ratio |
|---|---|---|---|
| 0, 0 | 2.1561 | 1.8092 | 0.839 |
| 16, 0 | 3.3522 | 2.7940 | 0.834 |
| 31, 1023 | 4.5404 | 3.7838 | 0.833 |

Against the schematic with the old estimated loads the ratio was 0.91 (1.9873 to 1.8092 GHz at band 0). The range still covers 2.4 to 3.2 GHz with margin at every corner of `signoff run signoff/dco.toml` (in the CI run of commit e859610 f_low is at most 2.056 GHz, at fast, and f_high at least 3.390 GHz, at slow), so range_trim stays at its nominal code and no device was resized. The ring's current is unchanged (2.62 mA from VCC at band 16), because the tail current sets it and the wiring only slows the stages.
