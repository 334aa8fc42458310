# Ring VCE deck on the extracted DCO

## Failure

`signoff sim runs/crossings.toml vce --corner slow_cold` stopped with invalid vecmax expressions at every probe once the benches simulated the extracted DCO.

## Cause

The deck probed the stage emitters as xdco.xcore.emit1 to emit3, names of an earlier generated schematic. Extraction names them xstage1_emit to xstage3_emit, and the hand-written schematic names them xstage1.emit and so on.

## Fix

The deck probes the extracted names, which the crossings configuration simulates (runs/crossings_vce.sp). Run on the schematic, the three names must be changed by hand, as doc/notes/dco-slow-cold.md did.
