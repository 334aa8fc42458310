# Block benches at the crossings

The block benches were run once each, outside CI, at corners where the specification's ranges cross: slow process at the cold end, fast process at the hot end with both supplies at their low limit, and typical transistors against slow and fast passives. Every figure below is from the schematic with estimated wire loads, at one nominal sample (no mismatch). The corners and benches are defined in `runs/crossings.toml`, and `make crossings` runs them all. The ring's collector-emitter voltage comes from `runs/crossings_vce.sp`, which sets band 16 and band 31 at fine code 1023 and takes the largest VCE of the six ring pair devices after 2 ns.

| Corner | Transistors | Resistors and capacitors | Temperature | VDD | VCC |
|---|---|---|---|---|---|
| slow_cold | ss, HBT wcs | wcs | -20 °C | 1.14 V | 2.375 V |
| fast_hot_low | ff, HBT bcs | bcs | 105 °C | 1.14 V | 2.375 V |
| passive_wcs | tt | wcs | 27 °C | 1.2 V | 2.5 V |
| passive_bcs | tt | bcs | 27 °C | 1.2 V | 2.5 V |

## Results

| Bench | slow_cold | fast_hot_low | passive_wcs | passive_bcs |
|---|---|---|---|---|
| bias: vbn | 0.992 V | 0.951 V | 0.973 V | 0.981 V |
| bias: unit current | 77.0 µA | 138.5 µA | 90.7 µA | 111.2 µA |
| bias: start after 0.1 µs and 10 µs ramps | 0.065 µs, 0 | 0.040 µs, 0 | 0.120 µs, 0 | 0.070 µs, 0 |
| detector: decision errors | 0 | 0 | 0 | 0 |
| detector: offset | -2.83 ps | 2.63 ps | -1.16 ps | -1.16 ps |
| detector: resolve | 1.08 ns | 0.58 ns | 0.64 ns | 0.64 ns |
| divider: ratio errors at 3.0 GHz | 0 | stopped at 0.83 ns | 0 | 0 |
| divider: ratio errors at 5.0 GHz | 3 of 4 | 0 | 0 | 0 |
| buffer: duty at 3.2 GHz | no value, no ckv crossing | 50.04% (band 5) | 50.04% (band 22) | 50.05% (band 13) |
| buffer: smallest output swing | 451 mV | 506 mV | 368 mV | 408 mV |

The detector has no kit resistors or capacitors, so both passive corners give its typical figures.

At fast_hot_low the 3.0 GHz part of the divider bench stopped with a time step too small at 0.83 ns, in the hold pair of the cell 1 modulus latch, and a rerun with 100 steps a cycle stopped at 38.4 ns in the same device. Its 5.0 GHz part, which takes 100 steps a cycle, ran clean. The latch inputs sit up to 0.3 V into saturation, and Newton diverges there at 105 °C (doc/notes/divider-slow-start.md).

## Ring collector-emitter voltage

| Corner | Band 16 | Band 31 |
|---|---|---|
| typ (27 °C, 2.5 V) | 1.604 V | 1.630 V |
| fast (ff, -20 °C, 2.625 V) | 1.690 V | 1.711 V |
| slow_cold (ss, -20 °C, 2.375 V) | 2.34 V, ring not oscillating normally | 2.34 V, ring not oscillating normally |

The npn13G2 allows 1.6 V. At the fast corner, which is the coldest with the highest VCC, the off device of a ring pair exceeds it by 0.09 to 0.11 V. At slow_cold the ring does not oscillate normally. The buffer bench found no rising ckv crossing between 1 and 3 ns at band 20 or band 31. The VCE deck saw ckv move by 2.5 V (band 16) and 3.1 V (band 31) of differential between 2 and 4 ns, about five times the normal swing, with 2.34 V across a pair device. Its check only catches a ring that stands still, so it printed these figures.

## On the extracted DCO

The dco bench and the VCE deck were run again once the DCO was drawn, with `signoff sim runs/crossings.toml BENCH --corner CORNER`, which simulates the merged extracted netlists of the three DCO cells (`make extracted`) and the schematics of the rest. The VCE deck probes the stage emitters by their extracted names.

| Bench | slow_cold | fast_hot_low | typ | fast |
|---|---|---|---|---|
| dco: f_low, f_high | no valid period at any band | 2.3985 GHz, 5.0414 GHz | | |
| dco: overlap, monotonic faults | | 68.2%, 0 | | |
| ring VCE at bands 16 and 31 | 2.335 V, 2.332 V | | 1.598 V, 1.624 V | 1.684 V, 1.705 V |

At slow_cold the extracted ring fails as the schematic did. The cause, the load regulator running out of range, and a fix found on the schematic are in doc/notes/dco-slow-cold.md, and the fix is not drawn yet. At fast_hot_low band 0 starts at 2.3985 GHz, 1.5 MHz inside the 2.4 GHz limit of the range row. The dco bench was not rerun at passive_wcs and passive_bcs, and the other benches were not rerun on the extracted DCO.

## Misses

| Case | Figure | Status |
|---|---|---|
| DCO at slow_cold | no normal oscillation at bands 16, 20 and 31 | listed, a fix of the DCO |
| Ring VCE at -20 °C | 1.71 V at the fast corner (1.63 V at typ) | listed, a fix of the DCO |
| Divider ratios at 5.0 GHz, slow process | 4 of 4 divisions wrong at slow, 3 of 4 at slow_cold, before the divider's modulus loop was shortened (doc/notes/divider-ratio-top.md) | the divider_top row meets at slow after the change; slow_cold not rerun |
| Divider bench at fast_hot_low | stops in the 3.0 GHz part | listed, a fix of the CML latch inputs |

## Not run

On the schematic the dco bench was not run at the crossings for lack of CPU time, although `make crossings` includes it. The buffer bench ran with one nominal sample at each crossing, not with the 20 mismatch samples of its row.
