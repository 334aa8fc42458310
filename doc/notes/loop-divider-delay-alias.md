# Divider delay aliased between two frequencies

## Failure

The first run of the loop script's new divider deck (`signoff sim signoff/arubang.toml settle --corner typ`, schematic divider) stopped with "divider counts [24, 25, 24] at ratio 24". Read again with the count fixed, the same waveform gave a divider delay of 2,218 ps, against 994 ps from the earlier two-run measurement.

## Cause

The deck runs ckv at 2.5 GHz and then at 3.3 GHz in one transient. The division across the change holds 25 ckv edges between its div_out edges, because the delay spans about 2.5 periods at the first frequency and 3.3 at the second, so counting across the change is wrong.

The delay itself was aliased. A run at one frequency gives the delay modulo its period, and the whole number of periods was taken as the one that brings both residues closest. Three periods at 2.5 GHz (1,200 ps) and four at 3.3 GHz (1,212 ps) nearly coincide, so 1,015 ps (6.2 ps apart) and 2,215 ps (5.9 ps apart) fit about equally well, and a few ps of difference between the delays at the two frequencies decide which one wins. The old runs ramped VCC with the bias, so vbn still fell from 1.07 to 1.01 V through the measured divisions (0.976 V settled), and the residue at 2.5 GHz drifted from 190 to 200 ps while it was measured.

## Fix

The loop script counts within each frequency and takes the whole number of periods from the division across the change, where each period more in the delay moves one more ckv edge from 2.5 to 3.3 GHz and the div_out edge by 97 ps. At typ the right count misses the measured edge by 6.4 ps and the next ones by 91 and 103 ps. VCC is now steady, with the bias at its operating point, and only VDD ramps as in the divider bench. The delay at typ is 1,012 ps (1,015 and 1,009 ps at the two frequencies) and the high time 2.89 ns.

The model bench's divider delay (`benches/blocks/blocks.py`, agreeing_delay) picks the whole periods in the same way from 2.5 and 3.3 GHz and can alias in the same way.
