# Power deck start on a steady VCC

## Failure

The power deck was to hold VCC steady and ramp only VDD, as the divider bench does, so that the bias starts at its operating point and the power window can start once the DCO, the divider and the detector run. The operating point of the analog top with VCC at 2.5 V and VDD at 0 V failed at the typical corner in every variant below. Dynamic gmin, true gmin and source stepping failed wherever they ran, and the transient operating point stopped with a time step too small.

| Variant | CPU to failure |
|---|---|
| KLU with pivrel=0.1, code high ramped with VDD | 25 s |
| The same with the code high at 1.2 V from the start | 24 s |
| KLU with rshunt=1e12 | 20 s |
| KLU with rshunt=1e9 | 37 s |
| KLU with gmin=1e-10 | 34 s |
| Sparse solver, every node NaN at the end | 299 s |
| Transient operating point alone with supply ramping (`optran 0 0 0 100p 300n 2n` and `optran 0 0 0 1n 1u 10n`) | 2 s |
| The same after the full stepping path (`optran 1 1 1 100p 300n 2n`) | 47 s |
| The same with rshunt=1e9 | 3 s |

The singular-matrix warnings name the internal node of xrstep, cascode_p and a bleeder in xpll.xdiv.xshift1, xpll.xdco.xcoarse.xtrim1_drain, xpll.xdco.xcore.col2_n, an emitter of xpll.xbuf.xqsinkn and a keeper in xpll.xdiv.xretime. The transient operating point stops at its first step in xpll.xbias.xqtop, after the kit's VBIC model reports a NaN in its temperature limiting. These were hand runs of the deck that `signoff sim signoff/arubang.toml power --corner typ` writes, with the VCC source made steady and the control part replaced by one `op` or `optran` and `op`, extracted DCO. They are not kept.

## Cause

Not found. With VDD at 0 V every DCO tail switch is off, because the always-on units have their gates on VDD and the code lines follow VDD, so the tail, the switch drains and the ring collectors have no DC path. The divider bench converges from the same start (through true gmin stepping, sparse solver), and the DCO fixture converges at full supply, but the whole top does neither, as the DCO table deck found for the shifters together with the DCO, cell 1 and the buffer (loop-dco-table-operating-point.md). The NaN message also appears in the current deck's start from zero, which converges, so it need not be the cause.

## Fix

None. The deck keeps both supply ramps, its 200 ns transient and its 140 to 200 ns window, and gives 15.015 mW in 500 s of CPU at typ (extracted DCO, schematic rest).

The per-period run in power-deck-operating-point.md shows why the ramped deck cannot be shortened. From 160 to 200 ns the total falls by 21.0, 16.8, 14.3, 11.3 and 9.3 uW from one reference period to the next, a decay of 0.816 a period, or a time constant of about 39 ns, which is the bias loop settling after its start-up. If that decay holds, the settled total is about 14.93 mW and the window reads about 0.6% high, and every 39 ns by which the window moves earlier multiplies that error by about 2.7. This is an extrapolation of the recorded run and not a simulated figure.
