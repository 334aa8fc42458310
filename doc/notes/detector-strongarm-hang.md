# StrongARM outputs hang near mid-rail

## Failure

In the detector bench (`signoff sim signoff/arubang.toml detector --corner typ`, schematic), early took 1.1 ns to settle for an input 0.1 ps from the switching point. The waveforms showed the comparator outputs held near 0.6 V and 0.9 V for most of that time, while early drifted through mid-rail.

## Cause

The comparator inputs are rail-to-rail and swap during evaluation when div_out arrives close to the ref_clk edge. The side whose input device turns off loses its path to ground after its output has already started to fall. Its NMOS in the cross-coupled pair cannot pull further, and the PMOS pair alone regenerates from a small difference with both outputs near mid-rail.

## Fix

Two bleed transistors (w=0.3u, gate on VDD) were placed from node_p and node_n to the tail. Both internal nodes now discharge whenever the tail is on, so the cross-coupled NMOS pair always completes the regeneration. They draw no static current, because the tail turns off in precharge and one output is at VDD after the decision. With the bleed devices, a 0.1 ps input settles early within 0.65 ns of the ref_clk edge in the same bench.
