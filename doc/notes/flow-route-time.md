# Detailed routing too slow for CI

## Failure

`signoff sim signoff/arubang.toml flow` ran `flow/run_flow.py` on 3 cores for 1,379 s up to the detailed router, and it was stopped there because the rest would not fit in the 40 minutes that the bench allows. The detailed router then needed 3.5 minutes of pin access, and its first pass reached 20% of the design after 4.7 minutes at 60% utilization (3.3 minutes at 50%), so the first pass alone takes 17 to 23 minutes. CI allows the script about 20 minutes on 2 to 4 cores.

## Cause

The logic grows from 11,367 cells after synthesis to 17,317 after global routing, mostly buffers for the Liberty fanout limit of 8, in a core of about 0.3 mm². The eight speed bins of `bin_regs` hold most of the registers. The repairs that work on the many failing paths add to the time (doc/notes/flow-repair-effort.md).

## Fix

Not found yet. Raising the utilization from 50% to 60% did not speed the router up, and it left 1,311 violations 30% into the first pass, so the setting stays at 50%. The time should fall once the RTL meets timing and the repairs have little to do, and fewer or narrower bin registers would shrink the layout.

## Bench

`signoff sim signoff/arubang.toml flow --out /tmp/h_flow/sim` and `python3 flow/run_flow.py`, 3 cores.
