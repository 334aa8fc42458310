# Behavioural DCO stopped on a known code

## Failure

The settling run stopped in its preroll with "dco_divider: unknown code while running", although the band and fine lines printed at that moment held no unknown bit.

## Cause

In Icarus 13, `$isunknown` applied to a concatenation of the arguments of an automatic function returns 1 for fully known values. A small Icarus test gave 1 inside the function and 0 for the same constant outside it.

## Fix

The check uses the reduction `(^{band_lines, msb_lines, lsb_code}) === 1'bx`, which is unknown exactly when a bit is. The settling run then passed its preroll.
