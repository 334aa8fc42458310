# CI time over the 30-minute aim

## Failure

`.ci/run` on a clean clone took 88.1 min on 8 cores for commit e859610, against an aim of 30 minutes. The sign-off of `signoff/arubang.toml` took 3,657 s for its rows and 1,329 s for its faults.

## Cause

The rows are bound by CPU, not by waiting. The wall time of every bench run in that CI run, read from the times of its files, adds up to 443 core-minutes, so 8 cores need at least 55 minutes even when perfectly packed:

| Bench | Core-minutes | Runs |
|---|---|---|
| buffer | 153.5 | 60 mismatch samples, 223 transients in their band searches (3.7 a sample) |
| model | 68.9 | 3 corners |
| dco | 67.8 | 3 corners, 67 transients each |
| cycles | 57.7 | 3 corners |
| divider | 39.6 | 3 corners |
| settle | 29.2 | 3 corners |
| power | 15.5 | typ |
| detector, bias, logic, modulator | 10.6 | |

Each transient of the extracted DCO starts with an operating point that takes about 1,200 Newton iterations with gmin stepping, about 60% of a dco bench run (15 s of CPU for a run at typ, `rusage` of a copy of that run's deck with three code points). The device evaluation of the OSDI models takes most of every iteration, so the solver choice moves little.

The faults took 22 minutes because the model-moving fault reruns the whole model bench at three corners, whose decks ran one after another while most cores stood idle.

## Attempts

1. The extracted fine DAC's 1,279 fingers were merged into devices with m (doc/notes/dco-extracted-fingers.md), which made every closed-loop bench about three times faster.
2. The model bench runs its independent decks four at a time, each still on one thread (`model/bench.py`). Its figures and params.json are unchanged (byte for byte at typ), and at typ on a loaded machine its decks took 838 s of wall time for 983 s of CPU. This shortens the faults, where three model benches run side by side, but not the CPU of the rows.
3. The dco bench's runs were profiled to see whether one long transient with stepped codes would pay. The operating point it saves is 60% of a run, but every code step then needs a few nanoseconds of settling in place of the 2 periods that a fresh start needs, which leaves a saving of about a third at most, with a risk to the range rows' accuracy. It was not built.

## Status

The aim needs the CPU of the rows about halved. The buffer bench's band search is the largest single share: a search that starts from the band that the first run predicts would save about a third of its runs. The flow bench adds up to 40 minutes on 3 cores, because its detailed routing does not finish in that time (doc/notes/flow-route-time.md). The CI run of commit 6a4954c took 110.4 min, 6,290 s of it in sign-off (4,937 s rows, 1,353 s faults), close to the 120-minute limit of CI. A low-priority sign-off run shared the machine for its first 50 minutes, and the flow bench started late in the rows and ran alone for their last 15 minutes until its time-out. The flow bench must be made to finish or be started first before the next CI run, and the row ci_time stays on the pending list.
