# DCO noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the DCO's phase noise is an estimate built from two linear pieces: how much phase a charge on a ring node moves, and how much noise current reaches that node at each instant of the cycle. The model bench (`python3 -m model.bench`, functions in `model/blocks.py`) makes it at every corner on the schematic, at the code nearest mid-scale that gives 3.013 GHz. The result goes to params.json as `S_phi(f) = c2 / f^2 + c3 / f^3`, one-sided, in rad^2/Hz.

## Impulse sensitivity

One ngspice session runs the ring twice for the same time with the same time points. The second run gets 20 triangular charge kicks of 0.5 fC, 10 ps wide, into the stage 1 collector `xdco.xcore.col1_p`, spaced 2 + 9/20 cycles apart so that they land at 20 different phases. The edge shift that each kick leaves before the next one, against the first run, gives the phase it moved per coulomb, h(θ) in rad/C. The phase θ counts from a rising zero crossing of ckv. A kick that makes the edges come earlier is a positive phase shift. Running the unkicked ring alongside removes the slow frequency ripple that the ring keeps for tens of nanoseconds after its start kick, which is larger than the kicks' own shifts.

## Noise at frozen bias points

The state of the ring is read from the unkicked run at 12 instants of one cycle (θ = 0, 1/12, ... 11/12). At each instant the six stage inputs (the follower outputs `out1` to `out3`, both sides) are held by voltage sources at their voltages of that instant, which opens the ring. `.noise` then gives the noise current into `col1_p`, with a current source on that node as the input of the analysis, so the input-referred noise is the node's short-circuit noise current. A fit of A + B/f from 100 Hz to 300 MHz separates the white part A (thermal and shot noise) from the flicker part B.

The three stages and both sides are taken as equal and uncorrelated, with each node's sensitivity and noise a shifted copy of `col1_p`'s. The six nodes then give

- c2 = 6 · mean(h² A) / (4π²)
- c3 = 6 · mean(h √B)² / (4π²)

where the means run over one cycle. Flicker enters through the cycle mean of h√B, so a symmetric waveform would hide it.

## Current-setting path

The band units, the fine DAC, the sense mirror and the bias all reach the ring as a change of the array current in the sense mirror (`xdco.xcore.mirror_gate`). `.noise` at the DC operating point, with a current source on that node as the input, gives the noise current of the whole path. Its frequency gain is the slope of the measured frequency against the DCO supply current at the operating point, times the supply current that 10 uA drawn from the node adds. The path's frequency noise gives `current_thermal_c2 = K² A` and `current_flicker_c3 = K² B`, with K in Hz/A.

## Figures at the typical corner

Run: `signoff sim signoff/arubang.toml model --corner typ --out build/sim/blocks2/r4_typ` on the schematic, band 14 at fine code 503 (3.0112 GHz). All figures below are estimates.

| Quantity | Value |
|---|---|
| h(θ), 20 kicks | -4.61e13 to 3.85e13 rad/C, cycle mean -8.1e12 rad/C |
| White collector noise A over the 12 bias points | 6.5e-23 to 3.9e-22 A^2/Hz |
| Flicker collector noise B over the 12 bias points | 5.3e-20 to 1.6e-14 A^2 |
| dco_thermal_c2 | 1.83e4 rad^2 Hz |
| dco_flicker_c3 | 5.64e10 rad^2 Hz^2 |
| current_thermal_c2 | 2.64e4 rad^2 Hz |
| current_flicker_c3 | 4.24e9 rad^2 Hz^2 |
| L(1 MHz), ring and current path together | -72.8 dBc/Hz |

The sensitivity depends on the code that the bench picks for 3.013 GHz. An earlier run picked band 14 at fine code 557 and gave h from -3.52e13 to 3.01e13 rad/C and dco_thermal_c2 1.07e4, while runs at fine codes 511 and 503 of the same band gave -4.5e13 to 3.85e13 rad/C and 1.83e4 to 1.86e4. The same isf deck gave the same sensitivity within 1e-5 with KLU and with Sparse 1.3, so the solver plays no part. The cause of the dependence on the code was not investigated. The frequency of each code is known to about 0.3% (dco-calibration-sizing.md), so the pick itself can move by about 50 codes.

The ring's flicker corner lies near 3 MHz, inside the loop's bandwidth. Its flicker comes from the half cycle (θ = 1/12 to 6/12) in which `col1_p` carries the stage current, where B is four to five decades above the other half. The current-setting path adds more white noise than the ring itself. Both bear on the jitter rows, which the model judges.

## Other corners

| Corner | Noise point | dco_thermal_c2 | dco_flicker_c3 | current_thermal_c2 | current_flicker_c3 |
|---|---|---|---|---|---|
| fast | band 8, fine 410 | 1.42e4 | 6.10e10 | 4.24e4 | 5.43e9 |
| slow | band 20, fine 482 | 9.07e3 | 1.77e10 | 7.27e3 | 2.02e9 |

All are estimates, in the units of the table above, from runs of the same command with `--corner fast` and `--corner slow`.

## What the estimate leaves out

- The followers and their sinks, whose noise goes into the holding sources, and every node other than the six collectors (emitters, tail_bias, load_gate).
- Correlation between nodes, for instance the load regulator's noise, which reaches every load gate at once, and each stage's tail noise, which reaches both of its collectors.
- The change of the bias point within a kick's width, and any nonlinearity of the kick response (0.5 fC moves the phase by up to 0.02 rad).
- The noise of the code drivers and of the logic's supply, and mismatch.
- Cyclostationary noise in the current-setting path, which is taken at the DC operating point of the ring.
