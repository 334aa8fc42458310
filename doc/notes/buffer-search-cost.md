# Buffer bench search cost

## Failure

The buffer bench took 69 s of simulation CPU a mismatch sample on average, about 69 core-minutes for the 60 samples of the duty_cycle row. These figures come from the decks that `signoff sim signoff/arubang.toml buffer --samples 2` wrote at each corner, rerun by hand with `rusage time` added (run folder build/sim/buffer-before-cpu, extracted DCO).

| Corner | Sample 1 | Sample 2 |
|---|---|---|
| typ | 77.9 s, 3 runs | 61.5 s, 3 runs |
| slow | 49.6 s, 3 runs | 72.6 s, 4 runs |
| fast | 80.4 s, 5 runs | 74.1 s, 4 runs |

## Cause

Each sample searched the band at fine code 512 with three to five transients of 3 ns at 3 ps steps. Every transient solved its own operating point, about 1,300 Newton iterations with gmin stepping against about 3,400 for the 3 ns that follow.

## Fix

The search now starts at the band that gives 3.2 GHz with the corner's nominal models, taken from `benches/buffer_table.inc`, which `benches/gen/buffer_table.py` writes from measured nominal frequencies. The first run lasts 1.2 ns and only measures the frequency from 0.3 ns on, scaled to the full window by the nominal ratio of the two windows. One secant step with the table's slope, scaled to the sample, gives the code of the second run, a full measurement of 2 ns from 0.5 ns. A full run within 16 MHz of 3.2 GHz ends the search, and later runs step by the measured slope. Every one of the 60 samples ended after its second run.

Runs at 6 ps steps (52 a cycle) replace the 3 ps steps. On sample 1 at each corner, a 10 ns transient at 3 ps measured over 4 to 10 ns served as the reference. Against it, the new window at 6 ps read the output duty within 0.021%, and the old window (1 to 3 ns at 3 ps) within 0.033%. The frequency at 6 ps reads about 0.1% below that at 3 ps. On typical sample 1, the output duty stayed between 50.841% and 50.865% from band 16 to band 22 (3.05 to 3.40 GHz), so an offset of 16 MHz from 3.2 GHz moves it by far less than the row's margin of at least 0.8%. The old search read it between 3.2 GHz and one band above (3.250 GHz on fast sample 2), and below 3.2 GHz where band 31 did not reach it (buffer-trim-reach.md).

The deck starts gmin stepping at once with larger first steps (`noopiter itl2=20 gminfactor=100`). On nine samples at the three corners, the operating point then took 719 iterations on average against 1,268 with the defaults. On typical sample 1 at band 19, vbn, ckv and the buffer outputs of the two solutions agreed within 0.1 uV.

A single transient with a code step in its middle was tried as well, to save the second operating point. A step of two bands, or of one band and 188 fine LSB, moved the output duty by up to 0.2% for about 2 ns after the step, which costs more than the operating point that it saves.

| Corner | CPU before, a sample | CPU after, a sample | Output duty before | Output duty after |
|---|---|---|---|---|
| typ | 69.7 s | 16.9 s | 48.09 to 51.65% | 48.06 to 51.70% |
| slow | 61.1 s | 22.4 s | 48.26 to 51.90% | 48.27 to 51.90% |
| fast | 77.2 s | 19.0 s | 47.81 to 51.62% | 47.82 to 51.61% |

The CPU after is the sum of the runs' analysis time over 20 samples (`signoff sim signoff/arubang.toml buffer --corner CORNER -j 2`, run folders build/sim/buffer-new2-typ, buffer-new2-slow and buffer-new2-fast, extracted DCO), 1,164 s or 19.4 core-minutes for the 60 samples. The duty before is the CI run of commit 6a4954c, and the duty after comes from the same three runs, at 3.194 to 3.207 GHz.
