# Device voltages of the divider at the corners and crossings

## Check

The kit allows 1.6 V from collector to emitter on npn13G2 and 1.3 V across any terminal pair of an sg13_lv device. The check takes the deck that `signoff sim` writes for the divider bench at a point, saves every node, and takes the largest of each over the operating point and the whole transient of the divider's devices (xdiv). The bench's own loads and the DCO output stage are not included. At typ, slow, fast and typ at 105 °C the check ran the 3.0 GHz part alone at 25 steps a cycle, which covers the power-up, the hold and every program bit. At the other points it ran both parts at 50 steps a cycle. At the three points at -20 °C with low supplies the DCO has no drive (divider-dco-drive.md), so the deck took the drive row of a neighbouring corner: slow for slow_cold, typ for typ at -20 °C and fast for fast at -20 °C. All runs are schematic.

## Before the fixes of this round

| Point | Largest VCE | Largest MOS pair | Next device |
|---|---|---|---|
| typ | 1.55 V, xshift1.xqcascn, power-up | 1.39 V, xcell4.xnd4p, drain to source | 1.34 V, xcell4.xnm2a and xpm2a, drain to gate |
| slow (also slow at 105 °C, low supplies) | 1.54 V, xshift1.xqcascn | 1.31 V, xcell4.xnd4p | 1.27 V, xcell4.xnm2a |
| fast | 1.66 V, xcell3.xqfnt | 1.45 V, xcell4.xnd4p | 1.40 V, xcell4.xnm2a |
| typ, 105 °C, low supplies | 1.50 V, xshift1.xqcascn | 1.29 V, xcell4.xnd4p | 1.26 V, xcell4.xnm2a |
| fast_hot_low | 1.49 V, xshift1.xqcascn | 1.30 V, xcell4.xpm4a | 1.27 V, xcell4.xnd4p |
| typ, -20 °C, low supplies, stand-in drive | 1.43 V, xshift1.xqcascn | 1.34 V, xcell4.xnd4p | 1.28 V, xcell4.xnm2a |
| slow_cold, stand-in drive | 1.45 V, xshift1.xqcascn | 1.35 V, xcell4.xnd4p | 1.29 V, xcell4.xnm2a |
| fast, -20 °C, low supplies, stand-in drive | 1.42 V, xshift1.xqcascn | 1.32 V, xcell4.xnd4p | 1.28 V, xshiftmod.xnsteern |

These already include the shifter changes of divider-shifter-ramp.md, without which the steering drains reached 3.08 V.

## Fixes

| Finding | Fix |
|---|---|
| output follower sinks of the CML cells at 1.65 V to 1.66 V of VCE at the fast corner | 1.5 kohm rppd in each sink collector, scaled with the cell |
| xnd4p, floating middle node of the swallow input gate (divider-cmos-stack-node.md) | the gate is a pass gate from mo_b with a pull-up |

## After

After both fixes the check ran again at typ and fast, with the 3.0 GHz part alone at 25 steps a cycle. The other points were not run again.

| Point | Largest VCE | Largest VCE in the CML cells | Largest MOS pair | xcell4.xpm4a | shifter steering drains |
|---|---|---|---|---|---|
| typ | 1.55 V, xshift1.xqcascn, power-up | 1.38 V, xcell1.xqfnt | 1.34 V, xcell4.xnm2a and xpm2a, drain to gate | 1.25 V | 1.29 V |
| fast | 1.58 V, xshift1.xqcascn, power-up | 1.52 V, xcell1.xqfnt | 1.40 V, xcell4.xnm2a and xpm2a | 1.32 V | 1.38 V |

Every npn13G2 of the divider now stays under 1.6 V at typ and fast, and it stayed at 1.55 V or less at the other points before the fix, which only lowers the sink VCE. xnd4p is no longer among the largest MOS pairs (the pass gate has no stack node), and the lv devices still exceed 1.3 V in the places listed below.

## Open

| Finding | Point | Cause |
|---|---|---|
| xcell4.xpm4a up to 1.32 V | fast, fast_hot_low | floating middle node of the swallow latch pull-up when hold rises (divider-cmos-stack-node.md) |
| shifter steering drains up to 1.38 V, drain to bulk | fast | the idle cascode emitter overshoots towards the cascode bias less a small VBE when its steering transistor turns off, before the bleeder pulls it back to 1.08 V. A lower cascode bias would push the cascode VCE over 1.6 V at 2.625 V, so the window for that node is only 1.03 V to 1.3 V there. |
| CMOS cell latch nodes x1 to x4 go 0.07 V to 0.13 V outside the rails at typ, so xnm2a and xpm2a see 1.34 V from drain to gate at typ and 1.40 V at fast | typ, fast | not traced, likely the clock edges coupling through the minimum transmission gates into nodes that only a minimum inverter holds |
| retime flop, up to 1.37 V (xrunm.xnin, drain to bulk, fast) and 1.31 V (xreft.xn, drain to source, typ) | fast, typ | not traced. xreft takes ref_clk, which the bench drives with 50 ps edges through 100 ohm. |
| current sources of the divider forward biased at the collector | all, most at -20 °C | shifter tails up to 0.64 V, converter sinks up to 0.50 V and cell 1 tails up to 0.40 V at slow_cold. The tails and sinks sit on vbn while their collectors are set by VDD less a VGS or by the clock levels, which fall with temperature (divider-latch-saturation.md). |
