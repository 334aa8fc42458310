# DCO floorplan

The DCO is drawn as three cells, each from its own script under `layout/`: the ring core (`dco_core`), the coarse band array (`dco_coarse`) and the fine DAC (`dco_fine`). The core is a three-stage differential ECL ring on npn13G2. Each stage is a differential pair under two triode pmos loads, with emitter followers that drive the next stage. A replica half stage and a small regulator set the gate of every load, so the on-side drop stays near 0.4 V and the stage delay follows C·V/I. The coarse array and the fine DAC sink their current from the net `tail`, and a pmos mirror and an npn mirror in the core copy it into the three stage tails, the follower sinks and the replica. The frequency therefore follows the array current.

`make gds` draws the cells into `build/gds/`, `signoff run signoff/dco.toml` checks DRC and LVS and runs the range of the drawn DCO alone, and `make layout-plot` draws `doc/plots/dco_layout.png`.

## Cells

| Cell | Size (um) | Area (um²) | Wiring capacitance (fF) |
|---|---|---|---|
| dco_core | 93.3 x 98.5 | 9,180 | 533 |
| dco_coarse | 334.6 x 89.2 | 29,846 | 745 |
| dco_fine | 247.3 x 49.0 | 12,118 | 1,181 |

The areas and wiring totals are the figures of `signoff run signoff/dco.toml` in the CI run of commit e859610.

## Ring core

The three stages stand side by side, right to left, in cells of 24 um by 54 um. Each stage holds the load pmos pair next to the VCC rail at the top, the pair (Nx=10 each) and the followers (Nx=6) in the middle, and the tail, the follower sinks and their rppd at the bottom next to VSS. Every ring input is tapped half a stage from the output that drives it, so each of the six ring routes is 36 um of Metal2. The tracks are 1 um apart and ordered so that no route runs beside its own complement.

The output followers stand on the left of stage 3, and `ckv_p`, `ckv_n` and `tail` leave on the bottom edge, toward the divider, the buffer and the arrays. The bias unit, the replica, the swing reference and the load regulator sit above the ring, with the three MIM capacitors over their resistors. Long bias resistors are drawn as rppd segments in series (doc/notes/dco_core-layout-resistor-heads.md).

The wiring of each net is the sum of its capacitors in the netlist of `signoff extract signoff/dco.toml` (extracted layout).

| Net | Extracted wiring (fF) |
|---|---|
| col1_p .. col2_n | 8.3 to 9.1 |
| col3_p, col3_n | 11.7, 12.5 |
| out1_p .. out3_n | 12.8 to 13.9 |
| ckv_p, ckv_n | 6.4, 5.6 |
| tail_bias | 72.8 |
| load_gate | 33.9 |

## Coarse band array

Each band unit is a column: the npn at the top, its 73 um rppd straight below it, then the nmos switch and a substrate tap on the VSS rail. The base and trim groups are wider columns of the same form. The band units switch on as a thermometer, so band0 takes the centre column and the following bands alternate right and left of it, and any number of bands that is on is centred on the band block. The columns from left to right are trim2, base0, trim0, band30, band28 .. band2, band0, band1, band3 .. band29, trim1, base1, trim2. The tail and vbn rails run along the top on Metal3, and the code lines leave on the bottom edge on Metal2.

## Fine DAC

The 63 MSB cells are rows of one 16-finger source strip and the steering pair, drawn once and repeated. The 16 rows of the 256-unit diode stand among them, every fifth row, so the sources and the diode see the same gradient, and the four LSB rows follow. A row of substrate taps comes after every eight rows. The tail, VDD, vbn, diode_drain and fine_gate spines run along the array on Metal2, the code lines leave on the bottom edge, and tail leaves on the top edge on Metal3. Each source strip's drains rise through via stacks to a minimum-width Metal3 strap, which keeps the cell's mid node near 4.2 fF (doc/notes/dco_fine-layout-mid-node.md). The reference, its mirror, the gate follower and the 0.5 pF compensation capacitor stand at the right end.

## Between the cells

The cells are extracted one by one, so the tail route that joins the arrays to the core is not in any extracted netlist. It is kept in `spice/dco.sp` as an estimate of 18 fF (100 um of Metal3 at 0.183 fF/um, from the kit's `setRC.tcl`). The route of `ckv_p` and `ckv_n` from the core edge to the divider and the buffer belongs to the loop and is placed as a wire load at that level (17 fF per side).
