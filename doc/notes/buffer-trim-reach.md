# Slow mismatch samples beyond range_trim 2

## Failure

At the slow corner, mismatch samples 15, 17 and 19 do not reach 3.2 GHz with range_trim at its nominal code 2. At band 31 and fine code 1023 they ran at 3.125, 3.153 and 3.156 GHz (`signoff sim signoff/arubang.toml buffer --corner slow`, run folder build/sim/buffer-new-slow, extracted DCO), so the first version of the new search printed no duty for them. The band search of the earlier deck kept range_trim at 2 as well, and when no band reached 3.2 GHz it took band 31 at fine code 512 (`let chosen = reached - (reached gt 31)`) and printed the duty of that slower run as the row's figure. Those three samples were therefore read near 3.1 GHz, and the deck said nothing about it.

## Cause

Mismatch moves the ring's frequency at a fixed code by up to about 8% at slow. The same samples ran at 2.933, 2.963 and 2.968 GHz at band 28 and fine code 512, against 3.189 GHz for the nominal models. A trim step switches four band units on the same tail, so 4·trim + band is one monotonic coarse code that reaches further. The present logic does not search that code. It holds range_trim at its register value (2 after reset), so a part like these three samples would not reach 3.2 GHz at slow without a register write, and the band search over 4·trim + band is not built yet (signoff/pending, range_mismatch).

## Fix

The deck's search now runs over the coarse code of 0 to 59, and keeps trim 2 wherever its band reaches, because the row judges the buffer's duty at 3.2 GHz and not the search. The three samples found 3.2 GHz at trim 3 in two runs each, with output duty of 50.50%, 48.27% and 51.90% at 3.202, 3.197 and 3.195 GHz (run folder build/sim/buffer-new2-slow). A sample that reaches 3.2 GHz at no code prints no duty, so its row fails.
