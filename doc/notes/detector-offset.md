# Detector offset from the comparator aperture

## Failure

The first detector clocked the StrongARM from a replica window latch driven by ref_clk, through a two-inverter buffer. The detector bench (`signoff sim signoff/arubang.toml detector --corner typ`, schematic) put the switching point more than 100 ps after the ref_clk edge, against a limit of 5 ps.

## Cause

The comparator does not decide at its clock edge. With rail-to-rail inputs it resolves 60 to 90 ps after the tail turns on, and the input that changes within that time still decides. The replica matched the window latch but not this aperture, and the clock buffer added its own delay.

## Fix

The replica was removed. The comparator is clocked from ref_clk through four inverters whose delay equals the div_out path through the window latch less the aperture. The third stage is the trim (0.1 um of width moves the switching point by about 2 ps). The bench now gives an offset of 0.47 ps, with the switching point 0.76 ps later after a late decision than after an early one.

## Sensitivity

The offset is set by edge rates as well as by delays, so you should recheck it when the real loads are known. Measured by bisection in scratch decks at the typical corner:

| Change from the bench | Offset shift |
|---|---|
| 20 fF more on ref_clk | +4.2 ps |
| div_out edges of 80 ps instead of 40 ps | -9.3 ps |
