# Ring VCE deck on the extracted DCO

## Failure

`signoff sim runs/crossings.toml vce --corner slow_cold` stopped with invalid vecmax expressions at every probe once the benches simulated the extracted DCO.

## Cause

The deck probed the stage emitters as xdco.xcore.emit1 to emit3, names of an earlier generated schematic. Extraction names them xstage1_emit to xstage3_emit, and the hand-written schematic names them xstage1.emit and so on. A deck that names inner nets breaks whenever a cell is redrawn or extracted again, and it checks only the devices that it names.

## Fix

The deck first probed the extracted names, which then had to be changed by hand for a run on the schematic. It has since been retired. The crossing bench (`python3 -m benches.crossing`, see crossings-bench.md) takes its place in runs/crossings.toml and runs/crossings_schematic.toml. It reads the netlists that it simulates, flattens them from its own top instances and finds the collector and emitter of every npn13G2 and the four pins of every sg13_lv MOS device itself, so the same bench runs on the schematic and on the extracted DCO without edits.

## Runs

| Run | Command | Corner | View |
|---|---|---|---|
| crossing bench | `signoff sim runs/crossings_schematic.toml crossing --corner typ --out DIR` | typ | schematic |
| crossing bench | `signoff sim signoff/arubang.toml crossing --corner typ --out DIR` | typ | extracted DCO, schematic rest |

Both runs found every device node in the waveforms. Their figures are in crossings-bench.md.
