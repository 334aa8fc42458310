# DCO floorplan

The DCO is drawn as three cells, each from its own script under `layout/`: the ring core (`dco_core`), the coarse band array (`dco_coarse`) and the fine DAC (`dco_fine`). The core is a three-stage differential ECL ring on npn13G2. Each stage is a cascoded differential pair under two triode pmos loads, with emitter followers that drive the next stage. A replica half stage and a small regulator with a pmos diode load set the gate of every load, so the on-side drop stays near 0.4 V and the stage delay follows C·V/I. The coarse array and the fine DAC sink their current from the net `tail`, and a pmos mirror and an npn mirror in the core copy it into the three stage tails, the follower sinks, the replica and the cascode base. The frequency therefore follows the array current.

`make gds` draws the cells into `build/gds/`, `signoff run signoff/dco.toml` checks DRC and LVS and runs the range of the drawn DCO alone, and `make layout-plot` draws `doc/plots/dco_layout.png`.

## Cells

| Cell | Size (um) | Area (um²) | Wiring capacitance (fF) |
|---|---|---|---|
| dco_core | 117.9 x 106.7 | 12,569 | 648 |
| dco_coarse | 354.7 x 89.2 | 31,635 | 795 |
| dco_fine | 247.3 x 54.8 | 13,552 | 1,271 |

The sizes are the bounding boxes of the cells that `make gds` draws from the layout scripts of commit e1e06c7, and the wiring totals are the sums of the capacitors in the merged extracted netlists of `make extracted`.

## Ring core

The three stages stand side by side, right to left, in cells of 27.2 um by 61.5 um. Each stage has six rows of npn13G2 above a row of rppd next to VSS:

| Row | Devices |
|---|---|
| E | three followers of the p side (Nx=2 each) |
| D | three followers of the n side |
| K | the two cascodes (Nx=4) |
| C, B | the pair devices (Nx=10) |
| A | the tail (Nx=4) and the two follower sinks (Nx=1) |

The load pmos pair sits next to the VCC rail at the top. The three followers of a side share one base strip, one collector strip and one emitter strap, and tail_bias and casc_base run on Metal1 along the base strips of rows A and K through every stage. Each sink collector resistor is drawn as two 7.5 um segments turned upside down, so both of its ends sit at the top of the resistor row. The six ring routes run on Metal2 tracks between rows K and D and are 34 to 48 um long, the longest being the return from stage 3 to stage 1. The tracks are 1 um apart and ordered so that no route runs beside its own complement.

The output followers stand on the left of stage 3, in rows D and E, whose base and collector strips run on into the column. Their two sinks stand in row A and their collector resistors in the free rows above them. `ckv_p`, `ckv_n` and `tail` leave on the bottom edge, toward the divider, the buffer and the arrays. The bias unit, the replica, the regulator diode, the swing reference, the load regulator and the cascode base sit above the ring, with the four MIM capacitors over their resistors. Long bias resistors are drawn as rppd segments in series (doc/notes/dco_core-layout-resistor-heads.md).

The wiring of each net is the sum of its capacitors in the netlist of `signoff extract signoff/dco.toml` (extracted layout).

| Net | Extracted wiring (fF) |
|---|---|
| col1_p .. col2_n | 7.0 to 7.8 |
| col3_p, col3_n | 10.2, 10.4 |
| out1_p .. out3_n | 15.9 to 18.3 |
| ckv_p, ckv_n | 8.5, 8.2 |
| pair collectors (xstage1) | 5.7, 6.5 |
| tail_bias | 65.2 |
| load_gate | 45.1 |
| casc_base | 39.4 |

## Coarse band array

Each band unit is a column: the npn at the top, its 73 um rppd straight below it, then the nmos switch and a substrate tap on the VSS rail. The base and trim groups are wider columns of the same form. The band units switch on as a thermometer, so band0 takes the centre column and the following bands alternate right and left of it, and any number of bands that is on is centred on the band block. The columns from left to right are base2, trim2, base0, trim0, band30, band28 .. band2, band0, band1, band3 .. band29, trim1, base1, trim2. The three base groups (24 units) are always on. The tail and vbn rails run along the top on Metal3, and the code lines leave on the bottom edge on Metal2.

## Fine DAC

The 63 MSB cells are rows of one 16-finger source strip and the steering pair, drawn once and repeated. The 16 rows of the 256-unit diode stand among them, every fifth row, so the sources and the diode see the same gradient, and the four LSB rows follow. A row of substrate taps comes after every eight rows. The tail, VDD, vbn, diode_drain and fine_gate spines run along the array on Metal2, the code lines leave on the bottom edge, and tail leaves on the top edge on Metal3. Each source strip's drains rise through via stacks to a minimum-width Metal3 strap, which keeps the cell's mid node near 4.2 fF (doc/notes/dco_fine-layout-mid-node.md). The reference, its mirror, the gate follower and the 0.5 pF compensation capacitor stand at the right end.

## Between the cells

The cells are extracted one by one, so the tail route that joins the arrays to the core is not in any extracted netlist. It is kept in `spice/dco.sp` as an estimate of 18 fF (100 um of Metal3 at 0.183 fF/um, from the kit's `setRC.tcl`). The route of `ckv_p` and `ckv_n` from the core edge to the divider and the buffer belongs to the loop and is placed as a wire load at that level (17 fF per side).
