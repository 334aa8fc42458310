# Ratio changes at 5.0 GHz fail at the slow corner

## Failure

The fast part of the divider bench runs ratios 18, 27, 18, 26 and 19 at 5.0 GHz and judges the last four divisions. At the slow corner all four were wrong (`top_ratio_errors = 4`), and at the slow_cold crossing three of four (runs/crossings.md). The typical and fast corners gave none, and the ratio sequence at 3.0 GHz gave none at every corner.

## Cause

The cause is not found yet. In a scratch run at the slow corner the divider divided correctly by 16 at 5.0 GHz, with p at zero, so the CML cells toggle at that rate. The errors therefore come with swallowing, which points at the modulus or program path: div_out through the cmos_to_cml shifter (20 uA into 17.5 kohm) back into cell 3, or the program-bit shifters.

## Status

The divider_top row stays at 5.0 GHz, because the DCO reaches 4.81 GHz at the fast corner, and the slow corner is listed as a miss. The DCO reaches less at the slow corner. The buffer bench measured about 53 MHz a band there, with band 25 at 3.2 GHz at fine code 512, which puts band 31 near 3.5 GHz. The bench therefore does not yet show a failure inside that corner's own range, but the margin at 5.0 GHz is missing.
