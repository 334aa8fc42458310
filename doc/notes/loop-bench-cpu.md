# CPU of the settle and cycles benches

## Failure

The settle and cycles benches were over their CPU targets in the sign-off budget (12 and 30 core-minutes over the three corners, against about 26 and 50 in CI on commit afcb637). At typ on commit afcb637 they took 224 s and 445 s of simulation CPU (`signoff sim signoff/arubang.toml settle --corner typ` and the same for cycles, extracted DCO, load average 3 to 5 on the 8 cores).

## Cause

The CPU of those two runs went into these decks:

| Deck | settle, s | settle, steps | cycles, s | cycles, steps |
|---|---|---|---|---|
| DCO search from band 15, three points | 32 | 1,796 | 34 | 1,796 |
| DCO table, end point or refine | 27 | 1,798 | 10 | 600 |
| DCO operating point | | | 4 | |
| Divider, two runs at 2.5 and 3.3 GHz, or its state | 71 | 8,321 | 26 | |
| Settling preroll and run | 95 | 38,265 | | |
| Ten-cycle run | | | 370 | 16,704 |

Every DCO point is a fresh transient from the operating point at its code. Its operating point takes about 1,000 Newton iterations with dynamic gmin stepping, 2.7 of 9.5 s (rusage of a copy of the first search deck), and the rest is the nine periods at 50 steps a period.

Nearly every step of the ten-cycle run is at its maximum of a fiftieth of a DCO period. A step takes about 22 ms, 80% of it in device evaluation. The first reference edge came at 28.6 ns, so 26% of its steps came before the ten cycles. Most of that preroll waited for the wake-up pulses at 8 and 10 ns and for three divider edges before the planning stop at 25 ns, while the DCO had settled to within 20 ppm of its final frequency by about 16 ns. KLU cut a 20 ns copy of the run from 89 to 76 s.

The settling run takes about 180 steps a reference cycle, most of them at the detector's decisions and at the edges of ref_clk and div_out, and 21% of its time points are rejected (a 300 ns copy of the run). The bias and its 150 unit sources were a third of its device evaluation, although no block of that deck takes vbn. The divider runs ramped VCC with the bias, so the bias was still settling (vbn 1.07 to 1.01 V against 0.976 V) through the 22 ns of each run that was measured.

## Fix

These changes were made in `benches/loop/loop.py` and `benches/behav/dco_divider.v`:

- The DCO search starts from the band that the fixture's frequency guess puts nearest the target (band 19), so it needs two points at typ in place of three.
- The divider runs as one transient with ckv at 2.5 GHz and then at 3.3 GHz, on a steady VCC with the bias at its operating point and VDD ramped, and it is measured from the first division after the release (loop-divider-delay-alias.md). The divider state for the ten-cycle run comes from the same deck at 3.013 GHz, taken at 14 ns in place of 24 ns.
- The settling deck no longer holds the bias and its load.
- The wake-up pulses come at 4 and 6 ns, the settling run's first reference edge after 20 ns in place of 40 ns, and the ten-cycle run's planning stop at 13 ns in place of 25 ns. The planner needs one divider edge after the reset release. Without one, it sets a second stop 0.5 ns after the next divider edge, which the slow corner needs because its divider edges come about 1.5 ns later. It counts the DCO edges already simulated of the division in progress, so only the edges after the stop are extrapolated. The first reference edge now comes at 20.6 ns at typ.
- The ten-cycle run uses KLU, and it runs again with the sparse solver if KLU fails.
- The settling top takes the logic's own gears (loop-settle-low-gear.md).

Options that were measured and not taken:

- Stepping the DCO codes in one transient with one operating point (loop-dco-table-settling.md).
- xtrtol=7 for the settling run, which undoes ngspice's reduction of trtol to 1 for XSPICE devices. It halved the time points of a 300 ns copy of the run (3,786 against 6,991), but it loosens the truncation error control of the detector's decisions.
- KLU for the settling run, which was not faster on a deck of that size (11.9 against 10.3 s for the 300 ns copy).

## Runs

Every run below is `signoff sim signoff/arubang.toml BENCH --corner CORNER` on the extracted DCO and the schematics of the other blocks. The figures before the change are from the CI run of commit 6a4954c, and at typ also from the runs of commit afcb637 named above. The runs after the change shared the machine with two to four other simulations (load average 6 to 8 on 8 cores), and their CPU seconds are inflated by that load. The accepted steps over all decks of a run do not depend on the load.

| Bench | Corner | Figures before | Figures after | CPU before, s | CPU after, s | Steps before | Steps after |
|---|---|---|---|---|---|---|---|
| settle | typ | -23.06 ppm | 11.28 ppm | 224 | 225 | 50,180 | 45,047 |
| settle | slow | 2.5 ppm | 0.34 ppm | | 238 | | 46,474 |
| settle | fast | -20.36 ppm | 34.06 ppm | | 253 | | 46,144 |
| cycles | typ | 0, 67.7%, 10.8% | 0, 67.9%, 10.6% | 445 | 480 | 19,100 | 17,296 |
| cycles | slow | 0, 72.9%, 19.2% | 0, 73.5%, 17.5% | | 498 | | 18,725 |
| cycles | fast | 0, 92.5%, 10.2% | 0, 92.7%, 8.8% | | 596 | | 17,849 |

The cycles figures are count_errors, correction_pct and settling_error_pct. The first settling run after the change (typ) and the first cycles runs at typ and slow stopped on the faults described in loop-divider-delay-alias.md and above, and they are not in the table.

The settling deck of commit afcb637 and the new one, run as copies one after the other on the same machine, took 134.5 and 108.1 s for 37,607 and 36,485 accepted steps, so the deck without the bias costs 17% less a step. At typ the ten-cycle run took 15,497 steps in place of 16,704, and the DCO transients were 3 in place of 4 for cycles and 5 in place of 6 for settle.

The settling figure moved at every corner, by up to 54 ppm at fast, and stayed within the 50 ppm of a locked loop. It is the mean error over 192 cycles of a dithering loop, and the run now has the logic's low gear (Ki 64 in place of 8), a divider delay 18 ps longer, an earlier first reference edge and different time points at every decision. No run separated these causes. The cycles figures moved by at most 1.7 points of settling error, at slow, where model_agreement now has 2.5% of margin. The slow run needed the second planning stop (13.973 ns). At typ the model's settling is the same as before (37.78 ns), and the transistor settling moved with the earlier start, where the DCO ran about 25 ppm faster before the first reference edge (3.01451 against 3.01443 GHz), and with the divider state taken at 14 ns.

## Status

The changes cut the accepted steps by about 10% for both benches and the settling run's cost a step by 17%, which is far from the halving that the budget asks. What remains is set by rows that must not be coarsened: 50 steps a DCO period in the ten-cycle run and the DCO points, and the detector's decisions at trtol 1 in the settling run. The next candidates are the DCO table itself (loop-dco-table-settling.md) and a ten-cycle run on a quieter machine to measure the KLU saving in full.
