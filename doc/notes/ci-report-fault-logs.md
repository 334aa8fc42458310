# CI report on fault runs

## Failure

The clean-clone `.ci/run` of commit af68f8f signed off as before (signoff/arubang.toml OPEN, signoff/dco.toml PASS), but it exited 1 because its CPU report printed "no CPU record" for `build/signoff/arubang/faults/fine_diode_ratio/run.log`, `faults/window_clear_on_rise/run.log` and `build/signoff/dco/faults/coarse_gate_contact/run.log`. It also labelled the fault benches' runs with the corner "run".

## Cause

The report took every run.log and command.log under build/signoff as a bench run. A fault's run.log is the console of signoff's own run on the patched copy, whose first line starts with "signoff", and the fault's bench runs lie under `faults/NAME/run/spec/BENCH/CORNER/`. Only a fault with a command of its own writes `faults/NAME/command.log`.

## Fix

The report finds the bench and corner after the last `spec` folder of a log's path, takes `faults/NAME/command.log` as a fault command's run, and skips a log only when its first line is signoff's own. Any other log without a record still fails the report. The fixed report was run on the build tree of that CI run (every run had a record, 220.1 core-minutes), and the clean-clone `.ci/run` of commit 29b6044 passed with it.
