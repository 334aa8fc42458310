# DCO table deck without an operating point

## Failure

The DCO table deck of the loop script stopped with "Transient op failed, timestep too small". Gmin stepping and source stepping both failed.

## Cause

The deck loaded ckv with divider cell 1 and fed its modulus and program inputs from cmos_to_cml shifters with a static input. With the shifters present the operating point of the DCO, bias, cell and buffer did not converge. Without either the cell or the buffer it did.

## Fix

The cell's modulus and program inputs sit at CML levels from sources behind 1 kohm, as in the DCO bench, and 15 fF stands in for cell 2. The operating point then converges, and band 16 measures 3.057 to 3.264 GHz over the fine range.
