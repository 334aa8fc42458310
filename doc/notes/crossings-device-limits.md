# Device limits and band ends at the crossings

## Failure

The crossing bench (crossings-bench.md) misses its Vce row in every run and its MOS row in every run but the typ and fast crossings at 105 °C. At the cold crossings the ring gives no frequency at codes 28, 31 and 59, and at slow at code 0 too. Every figure below is from `signoff sim signoff/arubang.toml crossing --corner CORNER`, with `--at temp=T --at vdd=1.14 --at vcc=2.375` for the crossings, on the extracted DCO cells (build/merged) and the schematics of the other blocks, at one nominal sample.

| Run | f_low_ghz | f_high_ghz | vce_max_v | mos_max_v | CPU |
|---|---|---|---|---|---|
| typ | 1.26704 | 4.75388 | 1.6965 | 1.3866 | 191.9 s |
| typ, -20 °C, supplies low | 1.10573 | no value | 2.2877 | 2.1444 | 163.6 s |
| typ, 105 °C, supplies low | 1.39289 | 5.05913 | 1.6368 | 1.2874 | 216.9 s |
| slow | 1.16318 | 4.16596 | 1.6299 | 1.3093 | 151.3 s |
| slow, -20 °C, supplies low | no value | no value | 2.3524 | 2.2169 | 160.0 s |
| slow, 105 °C, supplies low | 1.16318 | 4.16596 | 1.6299 | 1.3093 | 168.4 s |
| fast | 1.42546 | 5.56077 | 1.7860 | 1.4502 | 222.0 s |
| fast, -20 °C, supplies low | 1.36424 | no value | 2.1929 | 1.4966 | 162.1 s |
| fast, 105 °C, supplies low | 1.69664 | 6.24069 | 1.6411 | 1.2669 | 240.5 s |

The row limits are 2.4 GHz at most for f_low, 3.2 GHz at least for f_high, 1.6 V for vce_max and 1.3 V for mos_max. The slow corner is already at 105 °C with both supplies low, so its crossing at 105 °C repeats it. At both 105 °C crossings KLU with pivrel=0.01 missed the operating points, and at fast the high deck needed the sparse solver, so those runs took longer. The machine was shared by other runs, and the same deck took 58 to 98 s of CPU at different times.

The worst devices were these.

| Run | vce_max_v set by | mos_max_v set by |
|---|---|---|
| typ, slow, fast and the 105 °C crossings | xdco.xcore.xstage2_xqsp, follower sink of stage 2, at code 0 | xdiv.xcell4.xnd4p, drain to source, at code 59 |
| typ, -20 °C | xdco.xcore.xstage3_xqn, ring pair, at code 59 | load pmos of col2_p (X28 of the extracted core), drain to source, at code 59 |
| slow, -20 °C | xdco.xcore.xstage1_xqn, ring pair, at code 31 | load pmos of col1_p (X10 of the extracted core), drain to source, at code 59 |
| fast, -20 °C | xdco.xcore.xqlr, regulator level shift, at the operating point of code 59 | load pmos of col2_p, drain to source, at code 59 |

## Cause

- The follower sinks of the ring carry no collector resistor, so at band 0 and trim 0, where the unit current and its degeneration are smallest, a sink sees 1.63 V (slow) to 1.79 V (fast). This is finding 18 of the design review.
- At the cold crossings with both supplies low the load regulator runs out of range (doc/notes/dco-slow-cold.md), and not only at the slow corner. At typ and fast the ring gives 5 and 11 rising edges in 8.8 ns at code 59 and no frequency at codes 28 and 31, its loads leave triode (2.14 V across a load pmos at typ), and a pair device and the regulator's level shift exceed 2.1 V. At slow the ring gives no frequency at any of the four points (14 rising edges in 24 ns at code 0), with 2.35 V across a pair device and 2.22 V across a load pmos.
- In the divider's CMOS cell the stack node d4_mid between xnd4m and xnd4p floats while p3 is low and is coupled to -0.18 V (typ) when the cell switches, so xnd4p sees 1.39 V from drain to source with its drain at VDD. The divider runs at ratio 19 here, so p3 is low.

## Fix

None of these lies in the bench. The DCO fixes are the cascodes, the series rppd in the sink collectors and the pmos diode load of the regulator that the DCO work is adding. The CMOS cell's stack node needs a change in spice/mmd_cmos_cell.sp (for example a keeper or a reordered stack), which is the divider's. The rows are to be run again on those circuits.
