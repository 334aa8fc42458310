# Window latch set pulse too short

## Failure

The detector bench (`signoff sim signoff/arubang.toml detector --corner typ`, schematic) gave an offset of -0.7 ps with a set pulse from three delay inverters. When the set pulse was lengthened to five inverters, the offset moved to +24 ps although the path from div_out to set_n was unchanged.

## Cause

With three inverters the set pulse (about 100 ps) ended while q_n was still falling. The NMOS stack of the q gate was then briefly on from both sides, and q dipped after it had risen. That dip delayed div_win and div_win_n by about 25 ps, so the earlier trim of the comparator clock had compensated a glitch instead of a clean edge.

## Fix

The set pulse now comes from five inverters (about 160 ps) and ends after the latch has settled. The clear pulse keeps three inverters (about 105 ps). A single inverter gave a clear pulse of 17 ps, which did not clear the latch. The 60 ps difference between the pulses also places the boundary between the late and early windows within 10 ps of the ref_clk falling edge, because a set pulse that overlaps the clear pulse wins only when it is released last. The comparator clock was trimmed again after this change.
