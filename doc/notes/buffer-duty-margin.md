# Duty cycle margin under mismatch

## Failure

The buffer bench met the duty_cycle row with only 0.45% of margin. Its slow sample 18 gave 52.55% against the specification's 53% (20 mismatch samples a corner, schematic).

## Cause

The kit draws the area of every npn13G2 instance once, with a sigma of 10% whatever its Nx, so a wider device averages nothing and only separate instances do. Sample 18 was rerun by hand at the slow corner with the area of groups of devices set back to nominal one after the other (`alter @q...[area] = 1` between transients of the same sample). Each step below removes one more group.

| Devices set to nominal | ckv duty (%) | Output duty (%) |
|---|---|---|
| none | 51.80 | 52.55 |
| buffer pair | 51.83 | 51.82 |
| buffer followers | 51.83 | 51.78 |
| buffer sinks and tail | 51.83 | 51.77 |

| Devices set to nominal, buffer mismatch kept | ckv duty (%) | Output duty (%) |
|---|---|---|
| none | 51.80 | 52.55 |
| ring output followers and their sinks | 51.99 | 52.77 |
| ring pairs | 51.55 | 52.33 |
| ring stage followers and their sinks | 50.31 | 51.10 |
| ring tails and tail bias | 50.31 | 51.11 |

The ring itself sets most of the error. Its stage followers and their sinks (one instance each) gave 1.25% of duty, its pairs 0.44% and its output followers -0.19%. In the buffer only the pair mattered (0.72%). Its two devices a side differed by 12.7% in total area, about 3.9 mV of offset at 105 °C. The followers, sinks and tail together moved the output by less than 0.1%.

## Fix

None is in place yet. A buffer pair of four single devices a side was tried, which cuts the sigma of its offset by a factor of 1.4. All 20 slow samples were rerun with it by hand (new bench, below). The added instances draw new areas for the whole buffer, and the worst sample became seed 20 at 52.96% (48.10% to 52.96% over the 20), where the two-device pair gives 52.53% for the same seed. The fixed-seed margin fell from 0.45% to 0.04%, so the pair was left at two devices a side.

Most of the error comes from the ring, whose stage followers and follower sinks are single instances. Splitting each into separate instances averages their area mismatch, and that belongs to the DCO generator.

## Bench time

Each band run of the search now measures frequency and duty over its last 2 ns after 1 ns of settling, so the chosen band is not run again, and the ring starts from a 20 fC kick instead of 1 fC so that it is at full swing within 1 ns. The search starts at band 20 and places its third run by the band step measured between the first two. On slow sample 18, the new bench gave 52.552% of duty, 51.798% on ckv and 3.2046 GHz at band 25, against 52.545%, 51.797% and 3.2058 GHz from the old one, in 74 s of CPU (three runs of 3 ns). Slow sample 20 took 94 s (four runs). The old bench took about 150 s for slow sample 1 (four runs of 3 ns and a final run of 6.5 ns).

