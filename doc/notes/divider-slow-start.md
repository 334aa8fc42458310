# Divider bench stopped at the slow corner

## Failure

At the slow corner the divider bench (`signoff sim signoff/arubang.toml divider --corner slow`, schematic) stopped in its fast part with a time step too small in xq2n of bias_ptat at 0.68 ns, and no div_out edge followed. The typical and fast corners ran.

## Cause

There were two causes, and the second showed only after the first was mended.

The bench held the bias supply steady and ramped VCC of the CML cells from zero. At the start every unit source of the divider therefore had its collector near 0 V and was saturated, and each drew its whole emitter current from vbn as base current, about 0.6 mA in all. The bias loop railed to carry it, and its second stage saturated (xq2n had 0.42 V of forward base-collector bias at 105 °C). That state cannot occur on the chip, where the bias and its loads share VCC. Newton failed when the load went away during the ramp.

With VCC steady, the fast part still stopped, now at the first ref_clk edge after the release, in a latch input of cell 1 or cell 2 (for example xq3m of cell 1). Those inputs take the previous latch output directly, so they sit up to one swing (0.3 V) into saturation, and at 105 °C Newton diverged there at the breakpoint of the edge. The failure moved with the time grid. The same circuit ran when only the stop time was changed, and gear integration, a tighter reltol, a larger gmin, rshunt, KLU and more iterations did not help.

## Fix

The bench now keeps VCC steady for the bias, the CML cells and the ckv stand-in, and ramps only VDD from zero, so the CMOS latches and flops still start from a trivial operating point. The fast part takes 100 steps a cycle instead of 50. Both parts then run at all three corners.

The remedy is numerical and not complete. At the fast_hot_low crossing (ff, 105 °C, low supplies) the 3.0 GHz part stopped at 0.83 ns in the hold pair of the cell 1 modulus latch, and at 38.4 ns in the same device when it was given 100 steps a cycle, while the fast part ran clean. The 3.0 GHz part therefore kept 50 steps, and that crossing was listed as a miss. Since the bench drives cell 1 through the DCO output stage, the stop no longer appears at that crossing at 25 or 50 steps a cycle. Moving the latch inputs one VBE lower does not fit in the supply, for the reasons in divider-latch-saturation.md.

The fast part now runs the first five ratios of the sequence (18, 27, 18, 26, 19) at 5.0 GHz instead of modulus 16 at 4.4 GHz, so that it covers divide-by-3 in cell 1 (ratios 27 and 19) above the 4.81 GHz that the DCO reaches at the fast corner. It passes at the typical and fast corners and fails at the slow corner (see divider-ratio-top.md).
