# Band search that cannot reach band 0

## Failure

The model's edge cases (model on the typical test parameters of `tests/cases/params_typ.json`, with the search as first specified) ended in cal_fail for a target 10% of band 0's fine span above its bottom (N = 24 + 5/48 from an 82.26 MHz reference). A target just inside band 0 must lock.

## Cause

The five search steps count band sar | bit for bit 4 down to 0, so the lowest band they can count is band 1. When every step reads fast, the search keeps band 1 as the nearest counted band. The check count at band 1 then misses the target by 12 counts, over the limit of the fine range plus the count error, and cal_fail is asserted. The band nudge never gets a chance, because the loop is not released after a failed check. Band 31 has no such gap, since a search that keeps every bit counts it.

## Fix

A search whose every step reads fast now takes band 0 and leaves the judgement to the check count (`band_search`), so band 0 costs no extra step. The model repeats this, and with it all five edge cases give the wanted result, the target just inside band 0 locking in band 0.
