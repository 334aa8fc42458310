# A bin left before its search locks was marked valid with the old bin's codes

## Failure

The loop model with the RTL in Icarus, on the DCO tables of the extracted DCO at typ, slow and fast (125 MHz reference, release error 0): a cold start in bin 0, bin 1 programmed to 19 + 1/5 and bin 2 to 25 + 3/5, bin 1 searched and locked, then `bin_go` to bin 2 and, 2 µs later while bin 2's search still ran, `bin_go` back to bin 1. Bin 2 then read valid 1 and trim 0, bin 1's trim, at all three corners, though it had never locked. The next `bin_go` to bin 2 relocked from those codes, asserted lock and held it for the following 4 µs with the DCO 24 to 25 % below bin 2's frequency (-245,502 ppm at typ, -248,290 at slow, -239,848 at fast). Read from the RTL, a bin whose search ends in cal_fail after a `bin_go` from a locked bin is marked valid the same way.

The logic bench missed it because every bin that it visits is left to lock before its codes are read or the bin is visited again.

## Cause

`bin_regs` stored the codes with `store_codes = store && !stale && !load`, and `store` was the lock flag. At the falling edge that takes `bin_go`, `startup_seq` leaves tracking, but `lock_detect` still registers lock high, because `lock_next = track && (lock ? !drop : shift)` sees the tracking state of the cycle before. At the same edge the running copy takes the new bin. In the next cycle `store_codes` was therefore high with `running` naming the new bin, and at the next edge that bin's trim, band and integral registers took the present codes and its valid flag was set. A search that then locks overwrites them, which is why the usual sequences passed.

The relock from those codes held a false lock because the integral is held after a stored-code relock up to the gear shift, so the lock count completes whatever the frequency, and loss of lock is judged only from runs of equal decisions, which a loop slipping cycles does not make (listed as loss_large_step).

## Fix

`arubang_ctrl` drives `store` with `locked && track`, so a bin stores codes only while it is the running bin, tracking, and locked in its own run: the lock flag is cleared at the first edge after tracking ends, and the running copy changes only on a load, which ends tracking. The flow buffers only the input ports, so that the code lines keep their setup slack with the added gate (Runs). The external lock still follows the lock flag, so it reads high for about a cycle and a half after the edge that takes `bin_go`, as before.

## Runs

- Logic bench, new group `leave` (cases bin_leave and bin_leave_cal_fail), `python3 benches/logic/run_logic.py --only leave` on the committed plant `benches/logic/plant_typ.txt`, logic view. On the RTL before the fix: 5 of 15 checks missed (bin 2 valid 1, trim 0; the `bin_go` to bin 2 relocked at cycle 67 with no search and slipped 1,270 DCO cycles over 200 cycles with lock held; bin 1 valid 1 after its cal_fail, and the `bin_go` back to it relocked with lock asserted). With the fix: 15 of 15.
- Whole logic bench with the fix: 283 checks, the same 9 listed misses as before (signoff/pending arubang:spec:logic_bench), 0 unknown outputs.
- The planted bug `tests/faults/bin_store_untracked.patch` (the store without the tracking gate) applied to a copy: `--strict --only leave` printed the same five misses, each starting `missed: bin_leave`.
- Flow bench, `python3 flow/run_flow.py` (4 cores), three runs. On the tree before the fix: setup +0.114 ns at slow, hold +0.021 ns at fast, codes 2.786 ns after the falling edge at slow, 11,274 cells, the figures of the clean-clone CI run of commit e90955a again. With the fix alone: 0 route violations but setup -0.020 ns at slow, on `band[15]`, codes 2.920 ns after the edge. The added gate moved the placement and the clock tree, whose latency to the code registers grew from 2.17 to 2.25 ns of the 2.9 ns that the SDC leaves, and the repair cannot shorten the tree. With the fix and the output ports left unbuffered (`BUFFER_PORTS_ARGS = -inputs` in flow/config.mk; the port buffer after the code register's inverter took about 0.15 ns): 0 route violations, setup +0.080 ns at slow (`range_trim[0]`), hold +0.033 ns at fast, codes 2.820 and 1.268 ns after the edge, 11,051 cells, 182,527 um2, 13.83 mW at slow and 21.60 mW at fast with the logic bench's activity. The clean-clone .ci/run of commit e1e06c7 gave the same flow figures, 283 logic bench checks with the same 9 listed misses, and the planted bug caught (faults 4 of 4). The code path keeps a margin of about 0.1 ns against a clock tree whose latency moves by about that much with small changes of the logic (signoff/pending flow).
