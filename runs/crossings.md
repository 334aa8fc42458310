# Block benches at the crossings

The block benches were run once each, outside CI, at corners where the specification's ranges cross: slow process at the cold end, fast process at the hot end with both supplies at their low limit, and typical transistors against slow and fast passives. Every figure below is from the extracted DCO cells and the schematics of the other blocks with estimated wire loads, at one nominal sample (no mismatch). The corners and benches are defined in `runs/crossings.toml`, and `make crossings` runs them all. The band ends and device voltages come from the crossing bench (`benches/crossing`), which finds every npn13G2 and lv MOS device of the DCO, divider, output buffer and bias in the netlist and reads the ring at search codes 0 and 59 and at the trim and band ends.

| Corner | Transistors | Resistors and capacitors | Temperature | VDD | VCC |
|---|---|---|---|---|---|
| slow_cold | ss, HBT wcs | wcs | -20 °C | 1.14 V | 2.375 V |
| fast_hot_low | ff, HBT bcs | bcs | 105 °C | 1.14 V | 2.375 V |
| passive_wcs | tt | wcs | 27 °C | 1.2 V | 2.5 V |
| passive_bcs | tt | bcs | 27 °C | 1.2 V | 2.5 V |

## Results

The figures are from `signoff sim runs/crossings.toml BENCH --corner CORNER` on the redrawn DCO (cascoded ring pair, sink collector resistors, pmos diode regulator load, 24-unit base, redrawn fine DAC), the tree of the commit that adds the crossing bench, run with the commands of `make crossings`.

| Bench | slow_cold | fast_hot_low | passive_wcs | passive_bcs |
|---|---|---|---|---|
| bias: vbn | 0.992 V | 0.951 V | 0.973 V | 0.981 V |
| bias: unit current | 77.0 µA | 138.5 µA | 90.7 µA | 111.2 µA |
| bias: start after 0.1 µs and 10 µs ramps | 0.066 µs, 0 | 0.042 µs, 0 | 0.120 µs, 0 | 0.071 µs, 0 |
| bias: second stage split | 64.1% | 56.8% | 74.2% | 72.2% |
| bias: largest npn Vce, ramps included | 1.697 V | 1.516 V | 1.636 V | 1.679 V |
| detector: decision errors | 0 | 0 | 0 | 0 |
| detector: offset | -2.83 ps | 2.63 ps | -1.16 ps | -1.16 ps |
| detector: resolve | 1.08 ns | 0.58 ns | 0.64 ns | 0.64 ns |
| divider: ratio errors at 3.0 GHz | 0 | 0 | 0 | 0 |
| divider: ratio errors at 5.0 GHz | 3 of 5 (the ring reaches 3.55 GHz there) | 0 | 0 | 0 |
| divider: release error | -2.74 cycles | -4.53 cycles | -3.94 cycles | -4.26 cycles |
| buffer: duty at 3.2 GHz | 49.99% (trim 5, band 29) | 50.07% (trim 2, band 5) | 50.02% (trim 2, band 25) | 50.00% (trim 2, band 14) |
| buffer: output swing | 314 mV | 500 mV | 377 mV | 400 mV |
| dco: code 0, code 59 | 1.227, 3.537 GHz | 2.148, 5.896 GHz | 1.481, 4.326 GHz | 1.778, 5.091 GHz |
| dco: overlap, monotonic faults | 64.8%, 0 | 66.0%, 0 | 66.3%, 0 | 66.1%, 0 |

The detector has no kit resistors or capacitors, so both passive corners give its typical figures. The bias's largest Vce above 1.6 V comes from xq1p and xq1n during the 10 µs supply ramp (signoff/pending, bias_ramp_vce); in steady state every bias npn stays under it.

## Band ends and device voltages

| Corner | Code 0 | Code 59 | Largest npn Vce | Largest lv MOS voltage |
|---|---|---|---|---|
| typ (27 °C, 2.5 V) | 1.625 GHz | 4.701 GHz | 1.505 V | 1.340 V |
| fast (ff, -20 °C, 2.625 V) | 1.828 GHz | 5.444 GHz | 1.569 V | 1.401 V |
| slow_cold (ss, -20 °C, 2.375 V) | 1.234 GHz | 3.553 GHz | 1.519 V | 1.289 V |
| fast_hot_low (ff, 105 °C, 2.375 V) | 2.164 GHz | 5.923 GHz | 1.467 V | 1.259 V |

Every npn stays under the 1.6 V of npn13G2. The lv MOS above 1.3 V at typ and fast is xdiv.xcell4.xnm2a, gate to drain, a transmission-gate latch node of the divider's CMOS cell that swings beyond the rails (signoff/pending, crossing_mos). The same bench runs in CI at every corner and at -20 and 105 °C with both supplies low.

## Misses

| Case | Figure | Status |
|---|---|---|
| lv MOS of the divider's CMOS cell | 1.340 V at typ, 1.401 V at fast | listed (crossing_mos) |
| Divider at 5.0 GHz at -20 °C with low supplies | 1 wrong division at typ, 3 at slow (CI rows) | listed (divider_top_crossing) |
| Bias first stage during a cold supply ramp | 1.71 V at fast | listed (bias_ramp_vce) |

## Earlier runs

Before the redraw, the ring did not oscillate normally at slow_cold (schematic and extracted), its pair devices reached 1.71 V at fast, band 0 started at 2.3985 GHz at fast_hot_low, and the divider's 3.0 GHz part stopped at fast_hot_low. The causes and fixes are in doc/notes/dco-slow-cold.md, dco-ring-vce.md, dco-trim-range.md and divider-latch-saturation.md.
