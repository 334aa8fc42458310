# DCO range over the whole search code

## Design

The band search bisects the code c = 4·trim + band, so the DCO must cover 2.4 to 3.2 GHz between code 0 (trim 0, band 0, fine 0) and code 59 (trim 7, band 31, fine 1023) at every corner and at both crossings. Code 0 must stay at or below 2.4 GHz and code 59 at or above 3.2 GHz with room for mismatch, and neighbouring codes must overlap by at least 20% of a code's span. The array has a base of always-on units, 28 trim units, 31 band units and a fine DAC of three units, so code 0 carries the base alone and code 59 the base plus 62 units.

## Failure

After the cascode and the diode load, the first quick check of code 0 and code 59 showed three problems (schematic, base of 16 units).

- At the fast corner, code 0 left tail at 1.307 V, above the 1.25 V that the fine DAC's off switches are sized for. With range_trim held at 2 the lowest code had 24 units.
- At slow_cold the ring saturated near the top. Code 59 ran at 3.97 GHz with 0.41 V of ckv swing, and the regulator sat at its limit (load_gate 1.417 V, amp_tail 0.35 V), because the diode of w=1u l=1u bottoms out at Vsg 0.98 V on the whole amplifier tail.
- At a fixed code the frequency spreads by 1.80 at code 0 and 1.71 at code 59 between slow_cold and fast_hot_low, so code 59 at slow_cold and code 0 at fast_hot_low decide the centring, with only about 2% to share between them.

## Fix

| Change | Effect |
|---|---|
| Base from 16 to 24 units (a third group of eight, xbase2) | tail at code 0 at the fast corner 1.254 V |
| Regulator diode from l=1u to l=1.2u | code 59 at slow_cold from 3.98 to 4.34 GHz with the swing back at 0.35 V; Vsg at the full amplifier tail 1.03 V at ss and 1.14 V at ff (-20 °C) |
| xmcopy from w=20u to w=19u | every frequency 4% lower, centring code 0 at fast_hot_low and code 59 at slow_cold |

The dco bench gave these figures on the schematic (`signoff sim signoff/arubang.toml dco --corner C --schematic` for typ, slow and fast, `signoff sim runs/crossings_schematic.toml dco --corner C` for the crossings).

| Corner | Code 0 (GHz) | Code 59 (GHz) | Least overlap (%) | Code step (MHz) |
|---|---|---|---|---|
| typ | 1.959 | 5.658 | 65.2 | 60.3 |
| slow | 1.750 | 4.683 | 60.8 | 48.5 |
| fast | 2.256 | 6.721 | 67.7 | 72.4 |
| slow_cold | 1.465 | 4.213 | 57.5 | 45.2 |
| fast_hot_low | 2.638 | 7.197 | 66.6 | 75.0 |

The three crossings that the bench was not run at were checked with the quick check only (a 6 ns transient each, schematic): code 0 and code 59 give 1.782 and 5.150 GHz for tt at -20 °C, 2.132 and 5.752 GHz for tt at 105 °C and 2.203 and 6.405 GHz for ff at -20 °C, all with VDD 1.14 V and VCC 2.375 V. The slow corner of the limits file is already ss at 105 °C with both supplies low.

On the drawn cells the dco bench gave these figures (`signoff sim signoff/arubang.toml dco --corner C` and `signoff sim runs/crossings.toml dco --corner C`, merged extracted netlists of `make extracted`).

| Corner | Code 0 (GHz) | Code 59 (GHz) | Least overlap (%) | Code step (MHz) | Fine LSB (kHz) |
|---|---|---|---|---|---|
| typ | 1.616 | 4.673 | 65.2 | 49.8 | 145.5 |
| slow | 1.472 | 3.958 | 60.8 | 41.1 | 115.4 |
| fast | 1.823 | 5.432 | 67.7 | 58.5 | 181.9 |
| slow_cold | 1.227 | 3.524 | 57.5 | 37.8 | 92.2 |
| fast_hot_low | 2.148 | 5.897 | 66.6 | 61.7 | 208.4 |
| tt, -20 °C, low supplies | 1.468 | 4.240 | 62.4 | 45.4 | 124.4 |
| tt, 105 °C, low supplies | 1.765 | 4.793 | 64.7 | 49.9 | 156.7 |
| ff, -20 °C, low supplies | 1.778 | 5.178 | 65.4 | 55.5 | 165.2 |

The last three rows were run with `--at temp=T --at vdd=1.14 --at vcc=2.375` at the typ and fast corners. Code 0 is at least 10.5% under 2.4 GHz (fast_hot_low) and code 59 at least 10.1% over 3.2 GHz (slow_cold), which covers the 2% by which mismatch moved 3 of 20 slow samples (doc/notes/buffer-trim-reach.md). The extracted ring runs at 0.825 of the schematic at typ, flat across the range. At range_trim 2 and fine code 0 the quick check gave 2.079, 2.944 and 3.685 GHz at bands 0, 16 and 31 on the extracted cells against 2.519, 3.569 and 4.464 GHz on the schematic, ratios of 0.825, 0.825 and 0.826.

## Top of the range

On the drawn cells code 59 runs at 5.43 GHz at the fast corner, 5.90 GHz at fast_hot_low and 5.18 GHz for ff at -20 °C with low supplies, above the 5.0 GHz of the divider's top row, and under it at typ (4.67 GHz), slow (3.96 GHz), slow_cold (3.52 GHz) and tt at both temperatures with low supplies (4.24 and 4.79 GHz). With the spread of 1.67 at code 59 on the drawn cells, a code 59 that keeps 3% of mismatch margin above 3.2 GHz at slow_cold (3.3 GHz) runs at about 5.5 GHz at fast_hot_low, so the top code cannot stay under 5.0 GHz with one range at every corner. Only the first steps of a search probe codes near 59 (probe 48, then 56 or 59 when the target is high), and a lock at the hot end uses codes below about 40.

## Tail node

Over the codes, corners and crossings tail stays between 0.656 V (slow, code 59) and 1.254 V (fast, code 0) on the schematic. The top is unchanged. The bottom is 0.04 V lower than before, because code 59 carries 89 units against 58 at the old top. There the band units keep 0.32 V of Vce with 0.31 V forward across the base-collector junction at 105 °C. A lower top of the tail would need more base units, which raise code 0 at fast_hot_low, or a larger level shift in the sense path, which lowers the bottom by the same amount, so the top was not lowered.
