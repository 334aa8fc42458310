# Power deck keeps its supply ramp

## Failure

The power deck could not be shortened by starting from an operating point at full supply. With the supplies as DC sources, the operating point of the analog top failed at typ under KLU with pivrel=0.1 (dynamic gmin, true gmin, source stepping and the transient operating point all failed), with the sparse solver, with rshunt=1e12, with nodesets on every bias net taken from the dco bench's operating point, and with a transient operating point of 0.2 ns steps over 250 ns from zero. The warnings name xpll.xbias.pullref_e, xpll.xdco.xcore.xstage3_tail_deg and the resistor in xpll.xdiv.xshift1. These were hand runs of the deck that `signoff sim signoff/arubang.toml power --corner typ` wrote, on the extracted DCO.

## Cause

Not found. The dco fixture, which holds the same bias, DCO, divider cell 1 and output buffer, converges from full supply. The divider's level shifters are the likely part, as the fixture's comment on cell 1's inputs says.

## Fix

None yet. The deck keeps its 2 ns supply ramp, its 200 ns transient and its 140 to 200 ns window, and now prints its CPU record (`rusage time`). A run of the same deck at typ with averages over each 8 ns reference period shows that the window is not fully settled:

| Time | VCC power | VDD power | Total | vbn |
|---|---|---|---|---|
| 80 to 88 ns | 14.913 mW | 0.153 mW | 15.066 mW | 0.9875 V |
| 120 to 128 ns | 14.632 mW | 0.401 mW | 15.033 mW | 0.9804 V |
| 160 to 168 ns | 14.606 mW | 0.415 mW | 15.021 mW | 0.9776 V |
| 192 to 200 ns | 14.555 mW | 0.415 mW | 14.970 mW | 0.9767 V |

The bias is still falling at 200 ns, by about 0.2 mV of vbn and 0.013 mW of VCC power each reference period, so the 15.02 mW of the window is at least 0.3% above the settled figure. The CMOS part of the divider draws its full VDD current only from about 120 ns on. That run took 533 s of CPU. The deck with its CPU record took 500 s and gave 15.015 mW, 14.600 mW on VCC and 0.415 mW on VDD, as before (`signoff sim signoff/arubang.toml power --corner typ`).
