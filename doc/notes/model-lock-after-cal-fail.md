# Lock pulses after a railed integral

## Failure

For a target just above band 31 (N = 29 + 5/48 from a 141.43 MHz reference), the model asserted cal_fail as it should, but the lock flag then rose 73 times in 4,000 cycles (`python3 -m model.run tests/cases/params_typ.json`, model, typical test parameters). A target just below band 0 did the same (71 times). A host that polls lock could see a good clock that is not there.

## Cause

The integral rails at 65535 in band 31 (or at 0 in band 0), so the integral code stays at the rail and inside the lock window. The lock detector counts its 32 cycles, asserts lock, and drops it on the next cycle because the integral is still railed. The sequencer stays in TRACK after a railed cal_fail, and nothing blocks the lock count.

## Fix

The lock count is held at its start while cal_fail is set or the integral is railed in band 0 or band 31, until bin_go or reset. In the logic, `arubang_ctrl` feeds `capture || cal_fail || railed_end` to the capture input of `lock_detect`, and the model passes the same hold to `LockDetect.step`. The rail term covers the cycle on which cal_fail is being set, so the count cannot complete on that cycle either. A lock that is already held is still dropped by the rail first, as before.

After the fix the edge cases just beyond band 31 and just beyond band 0 gave cal_fail with no lock assertion at typ and at fast (`python3 -m model.run` on the model bench's parameters, schematic), where the target beyond band 31 had given 70 (typ) and 72 (fast) assertions before. The unit test `test_no_lock_beside_cal_fail` checks both ends on the test parameters. The logic bench gave 189 checks and `failures = 0`. It has no case with a railed cal_fail yet, so the logic's side of the fix is checked only by its three check-count cal_fail cases, which still pass.
