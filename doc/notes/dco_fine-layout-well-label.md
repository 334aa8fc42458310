# Kit n-well tap label joined two supplies

## Failure

After the inverters were added to the fine DAC cells, `make extracted` never finished: Magic's ext2spice ran for over 20 minutes at full load without writing its netlist, where the cell used to take about a second. A run that left out the inverter pmos finished, and its extraction named the inverters' supply net "well".

## Cause

The kit's ntap1 cell carries a text label "well" on its NWell layer. The inverter well is tied to VDD with ntap1 cells, while the mirror well is tied to VCC with the same cell, so Magic met one label name on two nets. The extraction then merged VDD and VCC under that name, and ext2spice hung.

## Fix

The inverter well ties are copies of ntap1 without its labels (`unlabelled` in `layout/dco_fine.py`). The mirror keeps the kit cell, because its two ties share VCC. The extraction finishes in a few seconds, and LVS matches.

If you tie wells to different supplies in one cell, strip the label from every tie but those of one supply.
