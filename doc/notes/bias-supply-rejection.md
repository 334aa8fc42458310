# Bias current moved with VCC

## Failure

The first bias had a single error amplifier stage whose resistor load hung from VCC. On the 10 us supply ramp of the bias bench, the unit current kept rising with VCC after the loop had started. It moved by 3.3% for every 100 mV of VCC, so it changed by about 8% across the 2.375 to 2.625 V supply range.

## Cause

The amplifier output must sit one VBE above vbn, which is fixed, so the drop across its load changes one for one with VCC. A resistor-loaded stage has a gain of only about 18, so the core collectors had to move apart by several millivolts to absorb a 0.1 V change. The replica current follows the ratio of the two collector currents directly, and the core drop was 0.2 V, so each millivolt of imbalance cost about 0.5% of current.

## Fix

A second gain stage was added ahead of the follower, and both stages were made symmetric. The loop gain rose from about 10 to about 50. The bias bench reports the remaining sensitivity as `unit_supply_pct_per_v`. It is 2.43%/V at -20 C and 0.61%/V at 105 C at the typical corner, and 2.93%/V at the fast corner and -20 C, where the second stage runs far from balance (bias-second-stage-split.md). These come from `signoff sim signoff/arubang.toml bias --corner C`, schematic.
