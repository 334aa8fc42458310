# Ring pair above the npn13G2 Vce limit

## Failure

The off device of each ring pair saw more than the 1.6 V that the kit allows on npn13G2. The extracted DCO gave 1.598 V at band 16 and 1.624 V at band 31 at typ, and 1.684 V and 1.705 V at the fast corner (-20 °C, 2.625 V), range_trim 2 and fine code 1023 (runs/crossings_vce.sp through runs/crossings.toml). The schematic quick check at the fast corner gave up to 1.786 V on the follower sinks as well, at the lowest code (trim 0, band 0, fine 0).

## Cause

The pair's collector swings near VCC, and its emitter sits two Vbe below the collector of the stage before it. The off device therefore carries two Vbe plus half the swing, 1.55 V at DC and about 1.71 V at the peak of the swing at the fast corner, where Vbe is largest and VCC highest.

## Fix

Each pair device now has an npn cascode (Nx=4) between it and its collector node. The six cascode bases share the node casc_base, which one unit current through xrcasc (w=1u l=5u) holds below VCC. It is decoupled to VCC by a 10 um by 10 um cap_cmim. The unit that sinks it (xqcasct) is cascoded by xqcasc, whose base sits on the replica node, so neither device sees VCC across it. The drop across xrcasc follows the unit current, 0.06 V at the lowest code and 0.21 V at the top code at the fast corner.

The largest Vce after 1.5 ns of each run is listed below for stage 1 (the other stages agree within 5 mV). Every figure is from the schematic quick check described under Runs, with the shipped sizes.

| Condition | Code | Pair | Cascode | Off-side pair, least |
|---|---|---|---|---|
| fast (ff, -20 °C, 2.625 V) | 0 | 0.879 V | 0.845 V | 0.691 V |
| fast | 59 | 0.797 V | 1.021 V | 0.569 V |
| slow_cold (ss, -20 °C, 2.375 V) | 59 | 0.820 V | 1.023 V | 0.584 V |
| slow (ss, 105 °C, 2.375 V) | 59 | 0.606 V | 0.999 V | 0.346 V |
| fast_hot_low (ff, 105 °C, 2.375 V) | 59 | 0.589 V | 0.982 V | 0.338 V |

The on-side pair device keeps at least 0.34 V of Vce at the hot top code, and the on-side cascode at least 0.51 V at every condition, so neither saturates.

The drawn core gives the same picture (extracted layout, same quick check with the merged extracted netlists). The pair reaches 0.865 V and the cascode 0.850 V at the fast corner at code 0, and 0.776 V and 1.029 V at code 59. At slow_cold code 59 they reach 0.802 V and 1.030 V. Over every npn of the extracted core, the largest Vce at the eight conditions is 1.571 V, on the follower sinks at the fast corner at code 0.

## Other npn devices

Every npn of dco_core was checked at code 0 and code 59 at the three corners and the five crossings with both supplies low (typ, slow and fast at -20 and 105 °C). Two more devices were near the limit and were fixed:

- xqunit reached 1.65 V at slow_cold. A unit rppd (xrunitc, w=1u l=9u) in its collector now holds it at 1.51 V at most (slow_cold, code 0).
- xqhelp reached 1.57 V at the fast corner at code 0. xrhelp was lengthened from 30 um to 36 um, which gives 1.55 V there. At the slow corner's top code its Vce falls to 0.46 V, which only weakens its beta help.

The largest Vce of any npn of the core is 1.576 V, on the follower sinks at the fast corner at code 0 (doc/notes/dco-sink-headroom.md).

## Runs

| Run | Command | Corner | View |
|---|---|---|---|
| quick check | hand deck of the dco bench's fixture and netlists with spice/dco_core.sp and spice/dco_coarse.sp included directly, `tran 4p 6n`, the Vce of every npn of the core taken from its node voltages after 1.5 ns | typ, slow, fast, slow_cold, fast_hot_low, and tt and ff at -20 °C and tt at 105 °C with VDD 1.14 V and VCC 2.375 V | schematic |
| quick check | the same deck with build/merged/dco_core.spice, dco_coarse.spice and dco_fine.spice in place of the schematics | the same eight conditions | extracted layout |

runs/crossings_vce.sp was not run. As written it takes the Vce of a pair as its collector node less the tail, which is now the pair and its cascode together, so it must probe the pair collector nodes (xstage1_pair_p and so on in the extracted core) before it can judge the cascoded ring.
