# Whole transistor loop at the typical corner

This run closes the whole loop on transistors: every analog block of `spice/pll_analog.sp` on the schematic with estimated wire loads, and the logic co-simulated in Icarus. It runs in fractional mode at N = 24 + 5/48 from preset codes and node voltages, in the high gear, with the reference 600 ps late at its first edge. It stops 32 reference cycles after the gear shift, because each cycle costs about 45 s of CPU. The frequency error over two whole modulator periods is therefore taken from the settle bench, and this run records the modulator-corrected timing error instead.

You repeat it with `make whole`, or `make whole CORNER=slow` at another corner, which takes about an hour on one core. The configuration `runs/whole.toml` runs `python3 -m model.loop whole --tail 32`, and the bench's log is kept in `build/sim/whole-typ/spec/whole/typ/command.log`.

The figures below come from an earlier driver, `runs/whole_run.py`, which ran a separate preroll deck to plan the first reference edge and stopped 32 cycles after lock (here the same instant as the gear shift). The loop script now plans that edge within the run and stops 32 cycles after the gear shift. The new option was checked on a short deck only, and the whole run has not been repeated with it.

| Figure | Value |
|---|---|
| Corner | typ (tt, 27 °C, VDD 1.2 V, VCC 2.5 V), schematic |
| Preset | band 14, integral code 514 (3.01296 GHz in the DCO search) |
| Lock and gear shift | 0.3732 µs after the first reference edge |
| Corrected timing error over the 32 cycles after the shift | mean -10.1 ps, 124.7 ps peak to peak |
| Accepted time steps | 110,920 (100,631 in the closed-loop transient) |
| Simulation CPU | 3,629 s (64 min wall, with CI running beside it) |
| Result | lock reached and held, gear shift seen, no failure |

The corrected timing error falls from -600 ps to within about ±80 ps in 12 reference cycles in the high gear, and it stays within -80 to +44 ps after the shift to the low gear.

![Lock transient](../doc/plots/lock_whole_typ.png)

The plot shows the modulator-corrected timing error at each reference edge of this run, drawn by `doc/plots/plot_lock.py` from the run's `timing_error.txt`.
