# Ratio register of the 5.0 GHz part advanced at power-up

## Failure

With the edge search of the divider bench started 0.2 ns before the release in place of 1 ns, the 5.0 GHz part at the typical corner gave `top_ratio_errors = 4` (`signoff sim signoff/arubang.toml divider --corner typ`, run folder build/sim/divider-new5-typ). The divider divided by 27, 18, 26 and 19 between its first five edges, which are the four judged ratios one division early.

## Cause

The 5.0 GHz part raises run_in at 0.1 ns, before VDD has ramped, so the bench's ratio register was free to shift from then on. The divider gives a div_out edge while it powers up, which advanced the register by one place. The old search counted that edge as the first one only because it started 1 ns before the release, so the judged divisions lined up by chance.

## Fix

The register is held by its own signal (arm). It rises with run_in in the 3.0 GHz part and at 2.2 ns, together with the edge search, in the 5.0 GHz part, so the register and the search start from the same edge. The 5.0 GHz part now runs 135 cycles after the release, one division of 18 more than before, and met the row at typ, slow and fast.
