# DCO junction areas too large on multi-finger devices

## Failure

The DCO cells were first written by scripts that gave every MOS device as = ad = w × 0.34 um, whatever its finger count. The kit does not correct a given area for ng (its note in `sg13g2_moslv_mod.lib`), so multi-finger devices were simulated with too much junction. The ring's triode loads (w=8u, ng=4) carried ad = 2.72 um² on the collector nodes, where the kit's formula gives 1.52 um², and the sense mirror 20.4 um² against about 12.9 um².

## Fix

The DCO cells are now hand-written subcircuits without as, ad, ps and pd, so the kit computes them from w and ng. The retiming flops, whose devices all have one finger, were rewritten the same way and simulate exactly as before.

The dco bench at the typical corner on the schematic, with the estimated wire loads of that time, gave these figures before and after the change (runs in /tmp, not kept).

| Figure | Generated cells | Hand-written cells |
|---|---|---|
| f_low_ghz | 1.9662 | 1.9873 |
| f_high_ghz | 4.1117 | 4.1608 |
| overlap_pct | 65.03 | 64.34 |
| band_step_mhz | 63.825 | 64.675 |
| fine_lsb_khz | 175.72 | 177.95 |
| dco_vcc_ma | 2.6218 | 2.6207 |

The ring runs about 1.1% faster with the smaller collector junctions. Once the cells were drawn, the benches moved to the extracted netlists, whose junction areas come from the layout.
