# Power deck lost its frequency count on the extracted DCO

## Failure

On the extracted DCO the power bench gave no figure at the typical corner ("the measure tlast found nothing"), and later at the slow corner.

## Cause

The deck holds fixed codes for 3.0 GHz and counts the DCO's rising crossings 430 to 580 to print its frequency. The codes (band 14, fine 350) had been chosen on the schematic, and the slower extracted ring ran near 2.7 GHz there, so the 580th crossing never came within the 200 ns run. At the slow corner the ring runs about 10% below typ at any code, so a count tied to the crossing number fails there too.

## Fix

The codes moved to band 18 and fine code 560, which give 3.016 GHz at typ on the extracted DCO, and the deck counts 100 cycles from the start of its 140 ns to 200 ns power window, which holds them down to 1.7 GHz. The power row itself never depended on the count (14.98 mW at typ, `signoff sim signoff/arubang.toml power --corner typ`, extracted DCO).
