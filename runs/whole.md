# Whole transistor loop at each corner

This run closes the whole loop on transistors: the extracted DCO (`make extracted`), every other analog block of `spice/pll_analog.sp` on its schematic with estimated wire loads, and the logic co-simulated in Icarus. It runs in fractional mode at N = 24 + 5/48 from preset codes and node voltages, in the high gear, with the reference 600 ps late at its first edge, and stops 32 reference cycles after the gear shift. The frequency error over two whole modulator periods therefore comes from the settle bench at the same corner, and this run records the modulator-corrected timing error after the shift instead.

You repeat it with `make whole CORNER=typ` (or slow, fast). The configuration `runs/whole.toml` runs `python3 -m benches.loop whole --tail 32`, and the bench's log is kept in `build/sim/whole-CORNER/spec/whole/CORNER/command.log`, beside the run's `timing_error.txt`.

The three runs below were started side by side on 8 shared cores, with other work beside them, from the design of commit ff0050c: the drawn DCO before its redraw (the ring pair without cascodes, the trim outside the band search), the logic before the recount at the band's end code, the relock capture and the integer low gear 13/32 (none of which acts in this run, which starts in tracking and never relocks or searches), and the divider before its modulus path was shortened (doc/notes/divider-ratio-top.md), which does act here. They have not been repeated on the present design.

| Figure | typ | slow | fast |
|---|---|---|---|
| Corner | tt, 27 °C, VDD 1.2 V, VCC 2.5 V | ss, 105 °C, VDD 1.14 V, VCC 2.375 V | ff, -20 °C, VDD 1.26 V, VCC 2.625 V |
| Preset | band 18, integral 600 | band 24, integral 608 | band 12, integral 357 |
| DCO before the reference starts | 3.01442 GHz, +463 ppm | 3.00903 GHz, -1,325 ppm | not recorded |
| Lock and gear shift after the first reference edge | 0.5332 µs | 0.3732 µs | seen, time not recorded |
| Corrected timing error over the 32 cycles after the shift | mean -12.5 ps, 152.7 ps peak to peak | mean 7.9 ps, 65.3 ps peak to peak | not recorded |
| DCO cycles in the first ten divisions against the ratios asked for | 0 errors | 0 errors | not recorded |
| Frequency error over two modulator periods, settle bench at the corner | -23.45 ppm | 2.11 ppm | -20.78 ppm |
| Accepted time steps | 126,134 | 102,878 | not recorded |
| Simulation CPU | 5,836 s (7,575 s wall for the closed-loop deck) | 5,074 s (6,739 s wall) | over 150 minutes of wall time |
| Result | lock reached and held after the shift | lock reached and held after the shift | gear shift seen, run stopped by its time-out |

The settle bench figures come from the CI run of commit e859610 (behavioural DCO and divider fitted to the extracted DCO at that corner).

At fast the run did not finish. The deck stops once when the gear line falls and then runs 256 ns more, and its log shows that stop before 560 ns of simulated time, so the loop locked and shifted gear. The bench's 150-minute time-out then ended the run at 794 ns, a few reference cycles short of its planned end, and no figure was written. The limit in `runs/whole.toml` is now 240 minutes, and the run at fast must be repeated with it.

The corrected timing error is the divider edge's time against the reference edge, less the phase that the modulator's ratio sequence puts there, so a locked loop holds it near zero with the detector's dither. Lock is the logic's lock flag, and the gear shift follows it in the same reference cycle.

![Lock transient at each corner](../doc/plots/lock_whole.png)

The plot is drawn by `doc/plots/plot_lock.py` from the `timing_error.txt` of the typ and slow runs.

## Earlier run

The first whole-loop run, at typ on the schematic DCO before it was drawn and with an earlier logic, locked and shifted gear 0.373 µs after the first reference edge and held the corrected timing error within -80 to +44 ps over the 32 cycles after the shift (mean -10.1 ps, 124.7 ps peak to peak), in 3,629 s of simulation CPU and 110,920 time steps.
