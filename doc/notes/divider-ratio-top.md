# Ratio changes at 5.0 GHz fail at the slow corner

## Failure

The fast part of the divider bench runs ratios 18, 27, 18, 26 and 19 at 5.0 GHz and judges the last four divisions. At the slow corner all four were wrong (`top_ratio_errors = 4`), and at the slow_cold crossing three of four (runs/crossings.md). The typical and fast corners gave none, and the ratio sequence at 3.0 GHz gave none at every corner. The divider divided by 24, 16, 24 and 16, so only the CMOS cell swallowed, and cells 1 and 2 never did.

## Cause

The modulus of the CMOS cell goes back to cell 3 through cml_to_cmos, the CMOS cell and cmos_to_cml. Cell 3 takes it in its modulus latch, which is open while clock3 is low and must hold the modulus at the second rising edge of clock3 after the edge that started the path. At 5.0 GHz, with cells 1 and 2 dividing by two, that is 1.6 ns. The modulus falls again one clock4 period after it rises, so a loop longer than 1.2 ns also leaves it high in the next open phase in which the output of cell 3 is high.

You can see the loop in the table below, from a hand-run probe deck of the 5.0 GHz part alone (schematic, not kept in the project). At the slow corner mod4 arrived 80 ps before the closing edge, and it was still high 330 ps into the next such open phase. The quarter-scale modulus latch of cell 3 needs about 350 ps from opening to crossing over, so mod3 stayed within 0.1 V of zero, and cell 2, and with it cell 1, never saw a modulus.

| Step of the loop (probe deck, schematic) | typ | slow |
|---|---|---|
| clock3 edge to the output of cell 3 | 215 ps | 250 ps |
| cml_to_cmos | 350 ps to 415 ps | 430 ps to 490 ps |
| CMOS cell, clock4 to div_out | 340 ps to 380 ps | 490 ps to 535 ps |
| cmos_to_cml, div_out to mod4 | 205 ps to 260 ps | 250 ps to 295 ps |
| clock3 edge to mod4 | 1.23 ns | 1.52 ns |

A second limit showed once the loop was shorter. The program bits are loaded by the rising edge of div_out, which also starts the modulus chain, and the retiming flops take 400 ps to 660 ps at slow. When the chain ran earlier, p0 reached cell 1 after its modulus, and a division of 18 became 19.

## Fix

The loop is shortened in the converter and the CMOS cell, and the program bits get a clock of their own that is not slowed by the div_out load.

| Block | Change |
|---|---|
| cml_to_cmos | tail 10 kohm to 5 kohm, pair 1 um to 2 um, first output inverter 0.3/0.6 um to 0.6/1.2 um |
| mmd_cmos_cell | modulus latch output stage 0.6/1.2 um, mo_b stage 1/2 um, new outputs mo_b and mo_early |
| mmd_cmos_cell | mo_early is a 0.6/1.2 um inverter off mo_b that clocks the retiming flops |
| divider | the modulus shifter is driven from mo_b with its outputs swapped, the retiming flops from mo_early |

The shifters keep their 20 uA. The fix adds only the converter tail current and the switching of the larger CMOS devices, 20 uA on VDD at slow (attempt 8 in the table below).

## Attempts

Attempts 1 to 5 used the probe deck of the 5.0 GHz part at the slow corner (schematic), each adding to the one before. It judges the same four divisions as the bench. The cmos_to_cml shifters got a parameter scale for these attempts, which multiplied the tail current and divided the loads.

| Attempt | Change | Divisions | Errors |
|---|---|---|---|
| 0 | none | 24 16 24 16 | 4 |
| 1 | modulus shifter driven from mo_b | 24 16 24 16 | 4 |
| 2 | converter tail at 5 kohm with a 2 um pair, modulus shifter at scale=2 | 27 19 26 19 | 1 |
| 3 | program shifters at scale=2, mo_b stage 1/2 um | 27 18 26 19 | 0 |
| 4 | mo_early for the retiming flops, first converter inverter 0.6/1.2 um | 27 18 26 19 | 0 |
| 5 | modulus latch output stage of the CMOS cell at 0.6/1.2 um | 27 18 26 19 | 0 |

In attempt 2, p0 reached cell 1 130 ps after its modulus. In attempt 3 it was still 46 ps late, but the swallow latch did not yet take it, in attempt 4 it was 4 ps ahead and in attempt 5 125 ps ahead. In attempt 5 the loop from the clock3 edge to mod4 was 1.09 ns, mod4 arrived 510 ps before the closing edge and fell at least 300 ps before the next open phase.

Attempt 5 then ran in the divider bench (`signoff sim signoff/arubang.toml divider --corner CORNER`, schematic). It met both rows at slow and typ, but at fast the 5.0 GHz part stopped at its first time step with a time step too small in the tail of the modulus shifter (attempt 6 below). The 3.0 GHz part ran at fast. Attempt 7 put the modulus shifter back at 20 uA and stopped in the same way. Hand-run copies of the fast deck showed that one shifter at scale=2 is enough to stop it, and that it gets past the start with all four at 20 uA. The likely reason is that with VDD at 0 V at the start every shifter tail is saturated and its collector node has no path, which the larger tail current makes harder for Newton. Attempt 8 is attempt 5 with every shifter at 20 uA and the parameter removed.

| Attempt | Corner | top_ratio_errors | ratio_errors | release_error_cycles | div_delay_ps | VCC current | VDD current |
|---|---|---|---|---|---|---|---|
| 0 | slow | 4 | 0 | -1.73 | 1475 | 1.453 mA | 0.058 mA |
| 5 | slow | 0 | 0 | -2.31 | 1284 | 1.539 mA | 0.077 mA |
| 5 | typ | 0 | 0 | -5.08 | 1024 | 1.346 mA | 0.090 mA |
| 6 | fast | stopped | 0 | -5.69 | 820 | 1.272 mA | 0.113 mA |
| 7 | fast | stopped | 0 | -5.69 | 820 | 1.256 mA | 0.113 mA |
| 8 | slow | 0 | 0 | -2.30 | 1284 | 1.453 mA | 0.077 mA |
| 8 | fast | 0 | 0 | -5.69 | 820 | 1.208 mA | 0.113 mA |

## Status

Attempt 8 was not run at typ, and its margins were not probed. With the modulus shifter back at 20 uA, mod4 reaches cell 3 later than in attempt 5, where it had 510 ps before the closing edge. Cell 3 reads p2 first in the chain, and the 5.0 GHz part never changes p2, so its margin at 5.0 GHz is not measured. The quarter-scale modulus latch of cell 3 still crosses over only about 60 ps before it closes at slow. A faster latch would move the whole chain earlier and take margin from the program bits, so it was left as it is.

The divider is earlier by about 190 ps at slow, which moves the release error of the divider bench by 0.6 DCO cycles. The model bench takes its release error from its own release deck and was not run again, so its rows still hold the release errors of the old divider.

## At -20 °C with low supplies

The extracted DCO does not run normally at any corner at -20 °C with VDD 1.14 V and VCC 2.375 V (divider-dco-drive.md), so the divider bench stops there. Hand runs of the deck that `signoff sim signoff/arubang.toml divider --corner C --at temp=-20 --at vdd=1.14 --at vcc=2.375` writes, with the drive row of a neighbouring corner put in by hand (schematic, before the changes of divider-stress-check.md), gave the figures below. The 3.0 GHz sequence had no error at any of them.

| Point | Drive row | 5.0 GHz part | Divisions judged (27 18 26 19 asked) |
|---|---|---|---|
| slow_cold | slow | 3 errors | 29 26 26, and one edge missing |
| typ | typ | 1 error | 27 19 26 19 |
| fast | fast | 0 errors | 27 18 26 19 |

At slow_cold the top part also gave one error at 4.4 GHz and at 4.0 GHz. With the changes of divider-stress-check.md in place it gave 3 errors at 5.0 GHz, 1 at 4.4 GHz and none at 3.5 GHz (the same hand-run deck, part 2 alone). The divisions that fail are those where a program bit changes, 18 after 27 becoming 19 at typ, which looks like the race of the program bits against the modulus found at slow, now at the cold end with both supplies low. It was not traced further. The extracted DCO reached 3.39 GHz at slow with its top code, and the schematic DCO with the regulator fix of dco-slow-cold.md reached 3.5 GHz at slow_cold, so the failures lie above what the ring can make there, but a top row at 5.0 GHz at the -20 °C crossings fails.

## Top frequency at the fast corner

The DCO's top code with the trim searched may reach above 5 GHz at the fast process. The 5.0 GHz part was run by hand at 5.0, 5.5 and 6.0 GHz (part 2 of the deck that signoff writes, schematic, with the shifter changes of divider-shifter-ramp.md but before the last two fixes of divider-stress-check.md).

| Point | Drive row | 5.0 GHz | 5.5 GHz | 6.0 GHz |
|---|---|---|---|---|
| fast (ff, -20 °C, VDD 1.26 V, VCC 2.625 V) | fast | 0 errors | 0 errors | 0 errors |
| fast, -20 °C, VDD 1.14 V, VCC 2.375 V | fast, by hand | 0 errors | 0 errors | 0 errors |

Cell 1 divides correctly at 6.0 GHz at both points, the highest frequency tried. Its limit there was not searched.
