# Divider bench driven through the DCO output stage

## Failure

The divider bench drove cell 1 with an ideal CML pulse of 300 mV per side with 30 ps edges behind 50 ohm. The extracted DCO gives cell 1 a near-sinusoidal ckv of 0.26 V to 0.30 V per side through its own emitter followers, so the rows divider_ratio and divider_top judged an easier input than the loop gives. The bench was also slow. Its run at the typical corner (`signoff sim signoff/arubang.toml divider --corner typ`, schematic divider, commit afcb637) took 304 s of CPU, and the 5.0 GHz part needed 100 steps a cycle to converge with the sharp edges.

## Cause

The stand-in was chosen before the DCO was drawn, and nothing tied its levels to the ring.

## Fix

Cell 1 is now driven through a copy of the DCO output stage of spice/dco_core.sp and layout/dco_core.py: the two Nx=6 emitter followers from VCC, each with its Nx=2 sink and 2/9 um rppd degeneration. The wiring capacitance of ckv_p, ckv_n and the sink emitters is taken from the extracted dco_core. The fixture loads ckv with 100 um of wire, cell 1 and the output buffer with 100 fF on each output. The bench keeps the wire and cell 1 but takes only the switching pair of the buffer, with its tail, loads and rail (divider-bench-cpu.md). The divider's own supplies and bias are unchanged.

The follower bases are fed with sines at the swing and common mode of the ring's stage 3 collectors (col3_p and col3_n), and the sink bases with the tail_bias voltage. These come from `benches/divider_drive.inc`, which `benches/gen/divider_drive.py` writes from runs of the extracted DCO fixture (benches/dco_fixture.inc) at every corner of the sign-off and of the crossings, and at the points of the crossing rows (-20 °C and 105 °C with VDD 1.14 V and VCC 2.375 V at typ, slow and fast) that no named corner already covers (typ_cold_low, typ_hot_low and fast_cold_low). At each corner the script searches the band and fine code for 3.0 GHz within 30 MHz, and also runs the top code (band 31, fine 1023, nominal trim). It takes the mean per-cycle maximum and minimum of each collector over six periods after 2 ns, 100 steps a cycle. The deck finds its row by the temperature, both supplies and the corner parameters of the kit's MOS, resistor, capacitor and HBT libraries, and it stops without figures at a corner that the table lacks. The table names a digest of the DCO and fixture sources, and tests/test_divider_drive.py fails when those sources change, so you must rerun the script (about 7 minutes of CPU on one core) after any change to the DCO, the bias, cell 1 or the output buffer.

| Corner | Code for 3.0 GHz | Collector swing | Below VCC | tail_bias | Top code | Collector swing at top |
|---|---|---|---|---|---|---|
| typ | band 18, fine 512, 3.004 GHz | 0.292 V | 0.141 V | 1.023 V | 3.790 GHz | 0.312 V |
| slow | band 23, fine 809, 2.992 GHz | 0.316 V | 0.154 V | 1.061 V | 3.391 GHz | 0.330 V |
| fast | band 11, fine 732, 3.029 GHz | 0.265 V | 0.128 V | 0.994 V | 4.400 GHz | 0.289 V |
| fast_hot_low | band 6, fine 297, 2.995 GHz | 0.269 V | 0.131 V | 0.912 V | 5.056 GHz | 0.311 V |
| typ_hot_low | band 14, fine 358, 2.982 GHz | 0.293 V | 0.142 V | 0.980 V | 4.104 GHz | 0.322 V |

The DCO does not reach 5.0 GHz, so the 5.0 GHz part takes the smaller of the two collector swings measured at its corner, with the common mode and sink bias of the same code. At every corner that is the 3.0 GHz code, because the swing grows with the array current. The follower itself is simulated at 5.0 GHz, and its ckv swing falls by 10% to 12% there. At 3.0 GHz the bench's ckv matched the ckv of the DCO runs within 1.3 mV at typ, slow and fast.

The slow_cold crossing has no row, because the ring does not oscillate there (README). Nor do typ_cold_low and fast_cold_low, where the extracted ring does not run normally either: at typ it relaxes with a 1.1 ns period and ckv swinging from 0.64 V to 1.60 V (band 18), and at fast it runs near 2.2 GHz at band 18 with ckv swinging 0.47 V per side but slower at band 30 (run of the script, build folder local to the run). Every -20 °C point with both supplies low therefore lacks a drive, and the divider bench stops there until the DCO is fixed and the script is run again.

The deck was also made cheaper. Both parts now run in one session without a reset, so the closing `rusage time` counts both transients (with the reset of the old deck it would have counted only the 5.0 GHz part). The 3.0 GHz part took 25 steps a cycle in place of 50 (it takes 50 again, divider-bench-cpu.md). The sine drive has no edge faster than its cycle, and at every corner the figures at 25 and 50 steps agreed within 1.2 ps of delay, 0.004 DCO cycles of release error and 0.1% of supply current, with the same divisions (table below). The 5.0 GHz part takes 50 steps a cycle in place of 100. At 100 it stopped with a time step too small in the tail of the modulus shifter at 16.4 ns (typical corner, hand-run copy of the deck), and at 50 it runs clean at every corner. Edge search and supply charge use meas in place of loops over every time point, and a missing edge is a failed measure, which voids the run.

The 5.0 GHz part starts from power-up, and div_out can rise while the divider powers up. Such an edge advanced the bench's ratio register, and the old search found it only because it started 1 ns before the release, so the old part judged the right divisions by chance. With the search started 0.2 ns before the release, the typical corner judged every division against the ratio one place later in the sequence (divisions 27, 18, 26 and 19 between the first five edges, `top_ratio_errors = 4`, build/sim/divider-new5-typ). The register is now held by its own signal (arm), which rises with run_in in the 3.0 GHz part and together with the edge search in the 5.0 GHz part. The 5.0 GHz part then needs one more division of 18 ahead of the four that it judges, and its span grew from 117 to 135 cycles.

Two further savings were tried and dropped. A reference clock with a 2 ns first period (release at 4.4 ns) moved the release error from -4.10 to 2.65 DCO cycles at typ, because the first division depends on the state in which the divider entered the hold (divider-release-slow-start.md), and the 5.0 GHz part then stopped with a time step too small in the modulus shifter tail at the new ref_clk breakpoint at 12.4 ns. Collector sines that start at their peaks cut the operating point from about 3,000 to 1,400 Newton iterations at typ, but the operating point then failed at slow (xbias.xqtop).

## Runs

Every run after the change is `signoff sim signoff/arubang.toml divider --corner CORNER`, with the divider, bias and loads on their schematics and the drive from the extracted DCO. CPU is the deck's `rusage time`. The old deck (commit afcb637) printed no CPU. Its typical run is the same command, timed by the wall clock with ngspice at full load of one core, and its slow and fast runs are hand-run copies of the signoff deck of that corner, timed by their user time. Those copies gave the figures that divider-ratio-top.md records for attempt 8. The machine was shared during all of these runs, and the same deck took 195 s to 305 s of CPU at typ depending on the load, so compare runs made side by side.

| Corner | Deck | ratio_errors | top_ratio_errors | release_error_cycles | div_delay_ps | VCC current | VDD current | CPU |
|---|---|---|---|---|---|---|---|---|
| typ | old | 0 | 0 | -5.08 | 1024.6 | 1.276 mA | 0.0901 mA | 304 s |
| slow | old | 0 | 0 | -2.30 | 1283.7 | 1.453 mA | 0.0773 mA | 293 s |
| fast | old | 0 | 0 | -5.69 | 820.1 | 1.208 mA | 0.1126 mA | 323 s |
| typ | new, 50 steps at 3.0 GHz | 0 | 0 | -4.101 | 1024.5 | 1.276 mA | 0.0901 mA | 288 s |
| slow | new, 50 steps at 3.0 GHz | 0 | 0 | -3.330 | 1282.0 | 1.452 mA | 0.0773 mA | 234 s |
| fast | new, 50 steps at 3.0 GHz | 0 | 0 | -4.706 | 821.8 | 1.208 mA | 0.1126 mA | 266 s |
| typ | new | 0 | 0 | -4.098 | 1025.4 | 1.276 mA | 0.0901 mA | 184 s |
| slow | new | 0 | 0 | -3.327 | 1282.7 | 1.452 mA | 0.0773 mA | 159 s |
| fast | new | 0 | 0 | -4.702 | 823.0 | 1.208 mA | 0.1127 mA | 185 s |

Over the three corners the old deck took 920 s of CPU and the new one 528 s, in runs made at a similar load. The release error moved by about one DCO cycle with the new drive. It is printed for reference only, because the model bench takes its release error from its own release deck.

The table was measured again after the follower sink resistors went into spice/mmd_cml_cell.sp (divider-stress-check.md), because that file is one of its sources. No value moved by more than 10 uV, and the divider runs of divider-bench-cpu.md, made just before, used the earlier table.
