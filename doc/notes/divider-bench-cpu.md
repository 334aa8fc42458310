# Divider bench CPU time

## Design

The divider rows run at the three corners and, with the crossing rows, at the six points where -20 °C and 105 °C meet both supplies at their low limit. Each row judges every division of both parts, so the bench may drop no division and no part.

Both parts take 50 steps a cycle, the least that the ratio parts need. The 3.0 GHz part had run at 25 steps a cycle (divider-dco-drive.md).

Two loads of the bench that are not under test are cut down to the devices that see the divider's nets.

| Load | Bench copy |
|---|---|
| out_buffer on ckv | the switching pair with its tail, loads and rail, and 4 fF a side for the follower bases |
| window_latch on div_out | the first delay inverter and the set gate, whose series partner takes sd1 in place of sd5 |

Both copies must follow spice/out_buffer.sp and spice/window_latch.sp. With them the bench's ckv at typ is 0.2845 V per side at 3.0 GHz, against 0.2831 V on the DCO, and against the run with the whole loads at 50 steps a cycle (divider-dco-drive.md) the typical figures moved by 0.8 ps of delay and 0.004 DCO cycles of release error, together with the shifter changes of divider-shifter-ramp.md.

## Results

Every run is `signoff sim signoff/arubang.toml divider --corner CORNER`, with `--at temp=T --at vdd=1.14 --at vcc=2.375` at the crossing points, on the schematic divider with the drive from the extracted DCO, or the hand-run deck that it writes. CPU is the user time of the whole command. The machine was shared by the rest of the team during all of these runs, with a load average of 2 to 10 on 8 cores, and the same deck took 112 s of analysis time at a load near 0 and 120 s at a load near 8, so compare runs made side by side.

| Point | ratio_errors | top_ratio_errors | release_error_cycles | div_delay_ps | VCC current | VDD current | CPU | Load average |
|---|---|---|---|---|---|---|---|---|
| typ | 0 | 0 | -4.100 | 1024.5 | 1.278 mA | 0.0901 mA | 150 s | 3 |
| slow | 0 | 0 | -3.331 | 1281.3 | 1.454 mA | 0.0774 mA | 140 s | 3 |
| fast | 0 | 0 | -4.703 | 822.4 | 1.209 mA | 0.1126 mA | 148 s | 3 |
| typ, 105 °C, low supplies | 0 | 0 | -3.988 | 1061.4 | 1.592 mA | 0.0886 mA | 181 s | 3 |
| slow, 105 °C, low supplies | 0 | 0 | -3.331 | 1281.3 | 1.454 mA | 0.0774 mA | 133 s | 2 |
| fast, 105 °C, low supplies (fast_hot_low) | 0 | 0 | -4.533 | 878.7 | 1.759 mA | 0.1022 mA | 150 s | 3 |
| typ, slow and fast at -20 °C, low supplies | stopped, no DCO drive | | | | | | under 2 s | |

slow at 105 °C with low supplies is the slow corner itself, and the two runs gave the same figures. Every row is after the last two fixes of divider-stress-check.md (the follower sink resistors and the swallow input pass gate). Before those fixes the same points gave the same ratio figures, release errors within 0.006 DCO cycles and delays within 1.7 ps, in 144 s to 186 s at loads of 5 to 9.

The old deck (3.0 GHz part at 25 steps a cycle, whole buffer and window latch) gave at fast_hot_low 0, 0, -4.529 DCO cycles, 880.1 ps, 1.757 mA and 0.1023 mA in 112 s, and the same deck with the 3.0 GHz part at 50 steps took 151 s (103 s and 48 s for the two parts), both at a load near 0. Run by hand at a load average of 4 to 5, twenty minutes after the new bench's run at fast_hot_low (144 s at a load of 5), that old deck with its 3.0 GHz part at 50 steps took 179 s, so the two cut-down loads save about a fifth at equal steps.

The bench is therefore not under 90 s. The 3.0 GHz part at 50 steps a cycle costs about half again of the old bench, and the two cut-down loads win back only part of it.

## Savings tried and dropped

| Change | Effect | Run |
|---|---|---|
| KLU | 15% less CPU in the 5.0 GHz part at fast_hot_low, but the operating point failed at typ, also with pivrel=0.1 | hand-run decks, op only |
| reltol 2e-3 | 5% less CPU in the 5.0 GHz part at typ | hand-run deck |
| bias replaced by a source at its own vbn | 46% less CPU in the 5.0 GHz part at typ (72 s to 39 s), but at fast_hot_low the operating point has no solution with vbn held by an ideal source | hand-run decks |
| bias settles vbn in a 4 ns run, then a held source takes over through 100 ohm with the bias switched off | the operating points of both parts then needed the whole of true gmin stepping, 229 s for the bench at fast_hot_low | signoff run |
| 1 nF on vbn | 14% less CPU in the 5.0 GHz part at typ | hand-run deck |

The bias is the largest single cost. A held vbn that comes from a fresh operating point (with the bias absent and 100 ohm in front of the source, the operating point at fast_hot_low took 9 s) is the next step, but the bench then needs vbn at each corner from somewhere, for example a column of the drive table.
