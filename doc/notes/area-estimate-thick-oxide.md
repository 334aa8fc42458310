# The area estimate stopped at the redrawn fine DAC's thick-oxide switches

## Failure

`$PYTHON_EXE doc/area_estimate.py` ended with `dco_fine.sp:24: 'sg13_hv_nmos' is neither a kit device nor a subcircuit` and printed no table, so the datasheet's Area table still gave the drawn cells and the estimates of the DCO before its redraw (dco_fine 12,118 um² against 13,552 um² drawn now, a wiring factor of 3.67 against 3.54).

## Cause

The redrawn fine DAC steers each cell between two sg13_hv_nmos switches (doc/notes/dco-fine-step-asymmetry.md). The script knew only the lv MOS, the npn13G2, rppd and cap_cmim, and it stops on any device that it cannot draw rather than leave it out of the sums.

## Fix

sg13_hv_nmos and sg13_hv_pmos are drawn as the kit's nmosHV and pmosHV PCells, which take the same w, l and ng (`tests/test_area_estimate.py`, test_thick_oxide_mos). The script then read 2,324 devices from the schematics and the GDS of `make gds` on the layout scripts of commit e1e06c7, and its table is the datasheet's Area table.
