# Row figures across the CPU cut

## Failure

The benches were made cheaper with the same rows, corners, samples and faults, and a cheaper bench must not move a figure that it measured right before. This note compares every row at typ, slow and fast with the figures before the change and explains every change over 1%.

## Runs

After: the clean-clone `.ci/run` of commit af68f8f (`spec/values.csv`). Before: the model rows come from `signoff sim signoff/arubang.toml model` at each corner on commit ffae81b, which moved the bench code under benches/ and changed nothing that it computes (commit afcb637 otherwise), because the integer low gear changed after the last CI run. Every other row comes from the CI run of commit 6a4954c, because nothing that those benches simulate changed between 6a4954c and afcb637. Views are those of the datasheet: extracted DCO, schematic rest, and the model on their measurements.

| Row | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| range_low, GHz | 1.807 | 1.805 | 1.636 | 1.6375 | 2.059 | 2.0519 |
| range_high, GHz | 3.772 | 3.7875 | 3.390 | 3.3884 | 4.367 | 4.3942 |
| band_overlap, % | 64.01 | 65.31 | 60.93 | 62.02 | 67.35 | 67.70 |
| duty_cycle, % | 48.09 to 51.65 | 48.06 to 51.70 | 48.26 to 51.90 | 48.27 to 51.90 | 47.81 to 51.62 | 47.82 to 51.61 |
| jitter_integer, ps (estimate) | 6.602 | 6.627 | 5.417 | 5.409 | 7.924 | 7.944 |
| jitter_fractional, ps (estimate) | 23.046 | 23.045 | 18.992 | 18.992 | 30.110 | 30.178 |
| cold_start, us | 16.592 | 14.432 | 15.160 | 15.432 | 15.952 | 15.920 |
| cold_start_integer, us | 7.264 | 7.304 | 7.192 | 7.200 | 7.296 | 8.000 |
| relock, us | 0.896 | 0.904 | 1.096 | 0.912 | 0.888 | 0.816 |
| relock_integer, us | 1.248 | 1.112 | 1.296 | 1.288 | 1.088 | 1.120 |
| fractional_spur, dBc (estimate) | -17.370 | -17.367 | -19.594 | -19.594 | -15.108 | -15.110 |
| power, mW | 15.02 | 15.015 | | | | |
| lock and lock_typical | 0 | 0 | 0 | 0 | 0 | 0 |
| correction, % | 67.7 | 67.9 | 72.9 | 73.5 | 92.5 | 92.7 |
| settled, ppm | -23.06 | 11.28 | 2.5 | 0.34 | -20.36 | 34.06 |
| model_agreement, % | 10.8 | 10.6 | 19.2 | 17.5 | 10.2 | 8.8 |
| modulator rows | 0, -1, 2, 0.7136, 1.304 | same | | | | |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | | |
| divider_ratio, divider_top | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| detector_decisions, offset, resolve | 0, -1.16 ps, 0.637 ns | same | 0, 3.28 ps, 0.964 ns | same | 0, -2.627 ps, 0.4715 ns | same |
| bias_vbn, bias_start_fast, bias_start_slow | | same | | same | | same |
| model_edge_cases | 0 | 0 | 0 | 0 | 0 | 0 |
| fine_dac_weights (new) | | 0 | | 0 | | 0 |

## Cause

- band_overlap rose by 1.3 and 1.1 points at typ and slow (2.0% and 1.8%). The old deck read each band end two periods after its start, on the start-up ripple, and read the ends 0.32% low on average at typ. The new reads are settled over 20 periods, and at typ the overlap agrees with a settled 20-period read of all 64 ends within 0.1 point (dco-bench-current-map.md).
- The lock times moved with the model bench's divider delay, which is now measured in one run on a settled bias (992.6 to 1,011.9 ps at typ, 1,258.7 to 1,262.1 ps at slow, 778.1 to 812.9 ps at fast; model-bench-divider-delay.md). The other parameters moved by under 1e-5 of their value. The lock-time rule reacts to such changes by far more than they move the loop (pending row lock_band_rule): cold_start fell 13% at typ, relock 17% at slow and 8% at fast, relock_integer 11% at typ, and relock_integer rose 2.9% at fast. cold_start_integer at fast rose 9.6% to 8.000 us, exactly at its limit, with its worst case now at integer 25 and the lock flag alone at 7.568 us.
- settled moved by up to 54 ppm at fast, and stays inside the 50 ppm of a locked loop and the 100 ppm of the row. The settling top had run the logic with an old low gear (Ki 8 in place of 64, loop-settle-low-gear.md), and the run now starts earlier with a divider delay 18 ps longer. No run separated these causes.
- model_agreement moved by 1.7 points at slow and 1.4 at fast (8.9% and 14% of the figure) with the earlier start of the ten-cycle run and the divider state taken at 14 ns (loop-bench-cpu.md). Its margin at slow grew from 0.8 to 2.5 points.
- The duty ranges moved by at most 0.05 points. Three slow samples are now read at 3.2 GHz with range_trim 3, where the old deck read them near 3.1 GHz (buffer-trim-reach.md).

## Fix

No fix is needed for the moves above, which come from measurements that are now settled or from a bench fault that is now mended. The zero margin of cold_start_integer at fast is a design finding of the loop, not of the bench, and the fault fine_diode_ratio still fails that row (22.4 us at typ in the same run).
