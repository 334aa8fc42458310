# Targets in the lower part of band 0 failed the check

## Failure

Worked through by hand for a target at fine code 128 of band 0 on the synthetic plant, the search chose band 1, and the check count of band 1 put the preset about 210 LSB below zero, past the limit of -92. That ends in cal_fail although band 0 reaches the target. The model met the same case (model-search-band-zero.md).

## Cause

The search never counts band 0, because its last step counts band 1 at the least, and the choice takes only counted bands.

## Fix

A search that drops every bit chooses band 0 and leaves its measurement to the check count, which presets the integral or asserts cal_fail as for any other band. This needs no sixth count. The target at fine code 128 of band 0 then locked in band 0 at cycle 869, and the reference 20% low still ended in cal_fail.

## Bench

The logic bench cases inside_band0 and ref_low_20, logic view.
