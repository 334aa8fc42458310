# Integer jitter at the fast corner on the extracted DCO

## Failure

With the drawn DCO the integer jitter at 3.0 GHz came out at 8.20 ps at fast against the row's 8 ps (6.74 ps at typ and 5.58 ps at slow), model bench in the CI run of commit e859610, estimate. The integer low gear was Kp 14 and Ki 32, chosen on the schematic (model-measured-gears.md, where ten integer gears were run on the schematic's parameters and none met 8 ps at fast).

## Attempts

Every run below is the model on the extracted DCO's parameters of CI run e859610 (`params.json` of the model bench at each corner), integer mode at N = 24, every noise source on, 68,568 low-gear cycles (`model.noise.locked_run`). Every jitter figure is an estimate.

1. Lower Kp with more Ki, 12/48: 6.72, 5.46 and 7.77 ps (typ, slow, fast), one loss of lock in each record. The full figures at typ gave an integer relock of 6.112 µs, because the relock to integer 20 lost lock after the gear shift and acquired again. Kp 12 with Ki 40 did the same (6.112 µs). Not kept.
2. Kp 13 with Ki 32, 40, 48 and 64 at fast: 7.97, 8.23, 8.02 and 8.03 ps. Kp 11 and 12 with Ki 32 to 64 gave 7.77 to 7.97 ps at fast.
3. Kp 13 with Ki 32 against the old 14/32 over four more seeds at fast (11 to 14): 7.74, 7.73, 7.75 and 7.86 ps against 8.00, 8.02, 8.06 and 8.03 ps, so the gain of 0.26 ps is not an accident of one seed. Full figures (`model.run.figures`, with the relock capture of attempts-relock_cold_start.md): jitter_int 6.73, 5.42 and 7.97 ps, cold_int 7.248, 7.240 and 7.232 µs, relock_int 1.192, 1.264 and 1.104 µs, edge cases 0 at every corner.

## Fix

The integer low gear was set to 13/32 (`KP_LOW_INT` in `rtl/arubang_ctrl.sv`, `rtl/bin_regs.sv`, `benches/cosim/ctrl_cosim.sv` and `model/logic.py`). Its margin at fast is small (7.97 ps against 8 ps), and the floor is the ring's estimated noise at fast together with the limit cycle of the sign detector (model-measured-gears.md).

## After the divider changed

The CI run of commit 6a4954c, with the divider's shortened modulus loop (divider-ratio-top.md), gave jitter_int 6.58, 5.33 and 7.89 ps with 13/32, but the integer cold start at fast rose to 8.576 µs (integer 22 at count phase 0.25, lock flag alone at 7.848 µs), over its 8 µs row. On that run's parameters (model, the model bench's params.json at each corner):

| Integer low gear | jitter_int at fast | cold_int at fast |
|---|---|---|
| 13/32 | 7.89 ps | 8.576 µs |
| 14/32 | 8.03 ps | 7.368 µs |
| 13/24 | 7.99 ps | 8.784 µs |
| 14/24 | 8.02 ps | 8.024 µs |
| 12/32 | 7.74 ps | 13.160 µs |
| 13/16 | 9.21 ps | 13.712 µs |
| 13/48 | 8.12 ps | 7.312 µs |
| 13/40 | 7.92 ps | 7.296 µs |

The integer low gear is now 13/40. On the same parameters it gives jitter_int 6.60, 5.42 and 7.92 ps, cold_int 7.264, 7.192 and 7.296 µs, relock_int 1.248, 1.296 and 1.088 µs (typ, slow, fast), and no edge case fails at fast. The logic bench gives 189 checks and no failure with it. It has not been through a CI run yet, and its jitter margin at fast is 0.08 ps on an estimate.

## After the fine DAC was redrawn

The redrawn fine DAC settles up and down alike (rho_e 0.05 at typ) but not faster: both lags are now 1.3 to 1.9 ns, where the first drawn DAC had -1.8 ns up and +1.75 ns down (doc/notes/dco-fine-step-asymmetry.md). The longer mean lag adds to the loop delay, and the integer jitter at typ rose from 7.75 ps to 8.65 ps (model bench at typ on the redrawn DCO, `make plant` on the integrated tree, estimate). The integer low gear was swept again on that run's params.json (`model.noise.locked_run`, integer mode at N = 24, every noise source on):

| Integer low gear | jitter_int at typ | Losses of lock in the record |
|---|---|---|
| 13/40 (present) | 8.65 ps | 0 |
| 14/40 | 8.67 ps | 0 |
| 12/40 | 8.70 ps | 1 |
| 11/40 | 8.53 ps | 0 |
| 10/40 | 8.75 ps | 1 |
| 12/32 | 8.45 ps | 0 |
| 11/56 | 8.79 ps | 0 |
| 12/56 | 8.78 ps | 0 |

No gear reaches 8 ps at typ, so the gear was left at 13/40. The row needs a shorter path from the decision to the ring current: the code delay of the routed logic (doc/notes/logic-code-delay.md) and the DAC's own lag, both of which add to the bang-bang limit cycle.
