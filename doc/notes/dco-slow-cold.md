# DCO ring at slow process and the cold end

## Failure

At the slow_cold crossing (ss, HBT and passives wcs, -20 °C, VDD 1.14 V, VCC 2.375 V) the ring does not oscillate normally. On the schematic the dco bench gave f_low 0.48 GHz, f_high 0 GHz, 38 monotonic faults and 1.45 mA, and its overlap figure could not be computed. The extracted DCO had given negative frequencies at every band in the same bench.

## Cause

The load regulator runs out of range. Its amplifier tail (amp_tail) sits about 2.5 Vbe below VCC, behind the swing reference and one level shift, so at slow_cold only 0.37 V is left across xramp, against 0.62 V at the fast corner. With the 40 kohm xrload the amplifier can then pull load_gate no lower than about 1.70 V, which is Vsg 0.66 V on the load pmos. An ss lv pmos (w=8u l=0.13u ng=4) at -20 °C carries about 60 uA at that Vsg with 0.4 V across it, far below the stage tail, so every load leaves triode and acts as a weak current source. The collectors then swing almost rail to rail, the pair and its tail saturate, and the ring relaxes slowly instead of ringing.

The loop neither latches up nor oscillates. It stays at its limit for the whole run, because the replica collapses as well (its cascode xqrep saturates), xqamp1 is cut off and xqamp2 takes all of the tail current. The tail bias is normal. The figures below come from a 6 ns transient at band 16 and fine code 512, schematic, with values taken after 2 ns.

| Net | Operating point | Transient, 2 to 6 ns |
|---|---|---|
| load_gate | 1.720 V | 1.698 to 1.717 V |
| replica (target near swing_ref, 1.946 V) | 0.827 V | 0.906 to 0.928 V |
| amp_tail | 0.369 V | 0.365 to 0.370 V |
| tail_bias | 0.953 V | 0.951 to 0.976 V |
| col1_p | 1.687 V | 0.397 to 2.415 V |
| xstage1 emitter | 0.122 V | 0.067 to 0.785 V |
| out1_p | 0.904 V | 0.438 to 1.611 V |
| ckv_p | 0.888 V | 0.061 to 1.618 V |

At the fast corner the same deck gives load_gate 1.897 V with amp_tail at 0.625 V, and the ring runs at 4.09 GHz.

## Attempts

Every attempt changes spice/dco_core.sp only. The dco bench was run at slow_cold on the schematic. The quick check is a short transient of the same fixture at band 0 and fine code 0 (for f_low) and at band 31 and fine code 1023 (for f_high), with the frequency taken from two periods after 2 ns and the mean VCC current of the DCO from 2 ns on. The ring VCE is the largest VCE of the six pair devices at the fast corner after 2 ns, at fine code 1023.

| Change | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|
| Regulator | xrload l=75u to l=110u (59 kohm) | xrload replaced by a pmos diode, w=1u l=1u | xramp l=42u to l=28u |
| Lowest load_gate at fast, estimated | 0.99 V (Vsg 1.64 V) | 1.55 V (Vsg near 1.07 V) | 0.95 V (Vsg 1.67 V) |

The lowest load_gate is estimated from amp_tail at the fast corner and the length ratio of xrload to xramp, or for attempt 2 from the diode's own curve at ff and -20 °C. Before the change it was 1.51 V (Vsg 1.12 V).

### The dco bench at slow_cold, schematic

| Figure | Before | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| f_low_ghz | 0.484 | 1.641 | 1.690 | 1.638 |
| f_high_ghz | 0 | 3.464 | 3.525 | 3.453 |
| overlap_pct | not computed | 57.6 | 57.3 | 55.6 |
| monotonic_faults | 38 | 0 | 0 | 0 |
| band_step_mhz | -15.6 | 55.0 | 55.5 | 54.8 |
| fine_lsb_khz | 0 | 126.0 | 127.1 | 123.9 |
| dco_vcc_ma | 1.447 | 1.979 | 1.982 | 1.987 |
| start_ns | 1.114 | 2.514 | 2.131 | 2.097 |

### Quick check at typ, slow and fast, schematic

| Corner and figure | Before | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| typ, f_low, band 0, fine 0 | 2.156 GHz | 2.190 GHz | 2.231 GHz | 2.191 GHz |
| typ, VCC current at band 0 | 1.553 mA | 1.554 mA | 1.554 mA | 1.568 mA |
| typ, f_high, band 31, fine 1023 | 4.561 GHz | 4.656 GHz | 4.693 GHz | 4.657 GHz |
| typ, VCC current at band 31 | 3.608 mA | 3.607 mA | 3.607 mA | 3.621 mA |
| slow, f_low, band 0, fine 0 | 1.911 GHz | 1.948 GHz | 1.997 GHz | 1.948 GHz |
| slow, VCC current at band 0 | 1.753 mA | 1.753 mA | 1.755 mA | 1.767 mA |
| slow, f_high, band 31, fine 1023 | 3.985 GHz | 4.118 GHz | 4.136 GHz | 4.118 GHz |
| slow, VCC current at band 31 | 4.046 mA | 4.048 mA | 4.048 mA | 4.062 mA |
| fast, f_low, band 0, fine 0 | 2.513 GHz | 2.542 GHz | 2.587 GHz | 2.542 GHz |
| fast, VCC current at band 0 | 1.478 mA | 1.478 mA | 1.480 mA | 1.494 mA |
| fast, f_high, band 31, fine 1023 | 5.423 GHz | 5.494 GHz | 5.531 GHz | 5.494 GHz |
| fast, VCC current at band 31 | 3.431 mA | 3.432 mA | 3.432 mA | 3.448 mA |

### Ring VCE at fast, schematic

| Band | Before | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| 16 | 1.692 V | 1.689 V | 1.687 V | 1.689 V |
| 31 | 1.713 V | 1.710 V | 1.709 V | 1.710 V |

## Conclusion

Attempt 2 is the chosen fix. Each of the three attempts restores the ring at slow_cold, but attempts 1 and 3 do it by widening the span of the amplifier output, which lets a load pmos see Vsg 1.6 V at the fast corner whenever the loop is driven to its limit (start-up or a supply step). The long pmos diode in attempt 2 compresses that span instead. It reaches Vsg 1 V on the 16 uA left at slow_cold and only about 1.07 V on 28 uA at fast, and near the balance point it still gives about 23 kohm (between 8 and 12 uA), so the loop gain drops from about 10 to about 6. At slow_cold the regulation is still tighter than with attempt 1, with the replica at 1.94 V against 1.90 V for a swing_ref of 1.946 V (band 16, fine code 512). The ring VCE at fast is unchanged, so the dco_vce row still stands.

Attempt 2 has a cost. The diode's current falls steeply when load_gate is high, so at the low bands the amplifier balances with unequal collector currents and the replica settles above swing_ref (2.136 V against 2.100 V at typ, band 0, where it was 2.084 V before). The ckv swing at band 0 is therefore 5 to 6% smaller (0.230 V against 0.246 V single-ended at typ, 0.224 V against 0.235 V at fast), and the frequency rises by up to 4% (slow, band 31). The buffer and divider benches, which depend on that swing, were not rerun.

On the schematic f_low at fast was 2.51 GHz before the change, already above the 2.4 GHz of the range row, and it is 2.59 GHz with attempt 2. The row is judged on the extracted DCO, which gave 2.06 GHz at fast in the drawn bench, so it would come to about 2.12 GHz if it scales like the schematic. That must be confirmed on the new extraction. The VCC current changes by less than 0.2% at every corner with attempts 1 and 2, and attempt 3 adds about 15 uA.

## In the design

The diode is in spice/dco_core.sp (xmrload) and drawn in layout/dco_core.py beside the replica pmos, with its length raised to l=1.2u. Once the search code reached code 59 (89 units, against 58 at the old top), the diode of l=1u left the regulator at its limit at slow_cold again near the top (code 59 at 3.98 GHz with 0.41 V of ckv swing, schematic quick check). With l=1.2u the whole amplifier tail gives Vsg 1.03 V at ss and 1.14 V at ff (both at -20 °C, a single diode biased with the tail current), and code 59 runs at 4.21 GHz at slow_cold on the schematic (doc/notes/dco-trim-range.md). xrload is gone from the schematic and the drawing. On the drawn cells the dco bench at slow_cold (`signoff sim runs/crossings.toml dco --corner slow_cold`, extracted layout) gives 1.227 GHz at code 0 and 3.524 GHz at code 59, 57.5% of least overlap and no monotonic fault, with 0.28 to 0.36 V of ckv swing a side.

## Runs

The schematic of dco_core is simulated through runs/crossings_schematic.toml, a copy of runs/crossings.toml without its [[cell]] entries. Each attempt was run from its own copy of the project with the attempt's spice/dco_core.sp in place.

| Run | Command | Corner | View |
|---|---|---|---|
| dco bench | `signoff sim runs/crossings_schematic.toml dco --corner slow_cold --out DIR` | slow_cold | schematic |
| transient and quick check | hand decks, not kept, made from the generated dco bench deck with its control part replaced by one band and fine code, `op` and a 4 to 6 ns transient | slow_cold, typ, slow, fast | schematic |
| ring VCE | runs/crossings_vce.sp as generated by `signoff sim runs/crossings_schematic.toml vce --corner fast`, with the stage emitters renamed | fast | schematic |

The VCE deck probes the stage emitters by the names that extraction gives them (xdco.xcore.xstage1_emit and so on). On the schematic they are xdco.xcore.xstage1.emit, so the figures above come from the generated deck with those three names changed and run by hand with ngspice. The full dco bench was not run at typ, slow or fast for any attempt, so overlap, monotonic faults and the fine step at those corners are not known.
