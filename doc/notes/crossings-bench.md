# Crossing bench

The crossing bench checks the DCO's band ends and the kit's device limits at the ends of the search code (4·trim + band, 0 to 59). It is the command bench `crossing` (`python3 -m benches.crossing`, in `benches/crossing/`), and its rows run at every corner, with and without the crossings of the temperature and supply ranges (at = {temp = [-20, 105], vdd = 1.14, vcc = 2.375}). It also serves the recorded crossing runs of `runs/crossings.toml` and `runs/crossings_schematic.toml` (`make crossings`).

## Figures

| Figure | Row limit | What it is |
|---|---|---|
| f_low_ghz | at most 2.4 GHz | DCO at code 0 (trim 0, band 0, fine 0), mean over 20 settled periods |
| f_high_ghz | at least 3.2 GHz | DCO at code 59 (trim 7, band 31, fine 1023), mean over 20 settled periods |
| vce_max_v | at most 1.6 V | largest collector-emitter voltage of every npn13G2 |
| mos_max_v | at most 1.3 V | largest voltage between any two pins of every sg13_lv MOS device (gate, drain, source and bulk) |

The device figures cover the bias, the DCO, the divider and the output buffer, at four code points: trim 0 and trim 7, each at band 0 with fine code 0 and at band 31 with fine code 1023. Each point is judged over its settled read window, and the first point of each deck also at its operating point.

Besides the figures, the log (command.log) holds one line for each point with its frequency, the steps a period and the difference between the two halves of the read, and one line for each point and figure with the worst device, its pin pair and the time. Two lines name the device, the pin pair and the code point that set each device figure, for example:

    crossing: vce_max_v is set by xdco.xcore.xstage2_xqsp (xdco), c-e at code 0 (trim 0, band 0, fine 0), 23.836 ns

A band end at which the ring gives no frequency prints `f_low_ghz has no value` (or f_high_ghz) with the point, and its row then fails for want of a figure. The bench also refuses a read in which either side of ckv swings less than 0.1 V or more than 0.6 V, because a ring that relaxes at a low frequency would otherwise pass the f_low row.

## Deck

The bench reads `$SIGNOFF_NETLIST` and the parents that it includes (`spice/dco.sp`, `spice/divider.sp` and `spice/detector.sp`). It flattens them from its own top instances and lists the collector and emitter of every npn13G2 and the four pins of every sg13_lv_nmos and sg13_lv_pmos by their full ngspice names. Only those nodes and ckv are saved. It names no device or net inside a cell, so it runs on the schematic and on the extracted DCO alike, and a changed cell needs no edit. The top instances are built from the ports of each block by name, and a port that the bench does not know how to drive fails it.

| Instance | Block | Judged | Notes |
|---|---|---|---|
| xbias | bias_ptat | yes | vbn to every block, 51 fF of wire |
| xdco | dco | yes | code lines from PWL sources behind 1 kohm, ckv with 17 fF of wire a side |
| xdiv | divider | yes, from 8 ns | ratio 19, released by the first reference edge at 3 ns |
| xbuf | out_buffer | yes | 100 fF on each output |
| xdet | detector | no | load on div_out, buffers the 125 MHz reference into ref_clk |

The bench fails (exit 1, no figure) on a netlist line it cannot read, a kit model that it does not know (anything but npn13G2, the two sg13_lv MOS devices and the kit's resistors and capacitors), an element of another kind, a node that is missing from the waveforms, an empty waveform and any failed simulation.

There are two decks, because the band ends need 50 steps a period and the fastest ring needs a step four times smaller than the slowest. Each deck computes one operating point, and every later point of the deck follows from a code step in the same transient.

| Deck | Points in order | Step |
|---|---|---|
| crossing_high | code 59 | 3.4 ps, 50 steps a period at 1.18 times the guess of code 59 |
| crossing_low | code 0, code 28 (trim 7, band 0, fine 0), code 31 (trim 0, band 31, fine 1023) | 12.7 ps, 50 steps a period at 1.18 times the guess of code 0 |

The segments are sized from the frequency guess of `benches/dco_fixture.inc`, with four band units a trim step. Each read holds 21 periods at 0.75 of the guess. The first point waits for the ring to reach 0.1 V from its operating point and then 4.5 ns, and a point after a code step waits 6 ns. The later points of the low deck run at about 25 steps a period, so their printed frequencies read about 0.8% low, and only the device figures are taken from them.

## Accuracy of the band ends

The divider's VDD ramp (see below) moves vbn by about 2 mV, and the bias settles with a time constant near 45 ns. The band ends are therefore read on a bias that is still moving. A reference run of code 0 alone from its operating point over 110 ns (typ, extracted DCO, hand run of the bench's deck with a longer stop and the straight ramp that the bench used then) gave these 20-period reads:

| Read from | f | vbn |
|---|---|---|
| 5 ns | 1.26750 GHz | 0.97815 V |
| 20 ns | 1.26516 GHz | 0.97761 V |
| 45 ns | 1.26286 GHz | 0.97705 V |
| 90 ns | 1.26103 GHz | 0.97660 V |

The bench reads code 0 from 6.7 ns at typ (1.26705 GHz), 0.48% above the read from 90 ns, which still drifts down by about 0.03% every 5 ns. The f_low figure therefore reads about 0.5% high, on the safe side of its row. A read of code 0 as the last point of the low deck, 12.5 ns after the step from code 31, came out 1.26971 GHz with halves 0.18% apart, further off, so the band end is read from its operating point. The f_high figure is read the same way from 4.8 to 5.1 ns and is likely to read high by a similar share, on the unsafe side of its row. That share was not measured.

## Operating point

With every supply up from the start, the operating point of the divider and detector fails under KLU and the sparse solver alike (crossings-operating-point.md). Their VDD therefore rises from 0 V over 2 ns as a raised cosine, and the divider's devices are judged only from 8 ns on. The bench tries KLU with pivrel=0.01, then KLU with pivrel=0.1, then the sparse solver, and says so in its log whenever a deck is run again. The CPU of every attempt counts.

## CPU

The bench prints the CPU of each deck (from wait4, beside ngspice's own analysis time from `rusage`) and the total as `N s of simulation CPU`, which .ci/run reads.

A run takes 150 to 270 s of CPU on the shared machine (crossings-device-limits.md), against an aim of about 90 s. The high deck runs 13.6 ns at 3.4 ps (about 4,000 steps, 65 to 100 s), the low deck 60 ns at 12.7 ps (about 5,200 steps, 85 to 120 s), and each operating point takes about 12 s (3,000 to 4,000 Newton iterations). With the divider and the detector in the deck a step costs about 13 ms, roughly twice as much as without them by one hand comparison of short runs. Every deck that KLU misses adds 15 to 30 s before the next solver. The nine runs of a CI run therefore take about 28 core-minutes, against 12 for the detector, bias, logic, modulator and crossing rows together. Replacing the detector by its input load would save about a tenth, and fewer steps a period would make the band ends coarser than the rows allow, so neither was done.

## Running it

    signoff sim signoff/arubang.toml crossing --corner typ --out DIR
    signoff sim signoff/arubang.toml crossing --corner slow --at temp=-20 --at vdd=1.14 --at vcc=2.375 --out DIR
    signoff sim runs/crossings_schematic.toml crossing --corner typ --out DIR

When the configuration holds rows with `at`, one `signoff sim` runs every combination of the corner side by side. `make crossings` runs the bench through runs/crossings.toml at typ, fast, slow_cold and fast_hot_low.

The decks, their logs and the binary raw files (17 to 21 MB a deck at typ) stay in the run folder. You can follow a run in its command.log.

## Runs

The figures at every corner and crossing on the extracted DCO are in crossings-device-limits.md, from `signoff sim signoff/arubang.toml crossing --corner CORNER` with and without `--at temp=T --at vdd=1.14 --at vcc=2.375`. The same bench on the schematic of every cell (`signoff sim runs/crossings_schematic.toml crossing --corner typ`) found the same 239 npn and 433 MOS devices and gave f_low 1.50836 GHz, f_high 5.73371 GHz, vce_max 1.69595 V (xdco.xcore.xstage2.xqsp at code 0) and mos_max 1.38792 V (xdiv.xcell4.xnd4p at code 59), in 179.4 s of CPU. On the extracted DCO at typ the band ends are 0.840 and 0.829 of these.

`signoff sim runs/crossings.toml crossing --corner slow_cold` ran the bench through the recorded configuration. It ran before the raised-cosine ramp and stopped at the ramp's corner (crossings-operating-point.md), and it was not run again.
