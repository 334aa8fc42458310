# Loop decks lost their operating point at slow

## Failure

After the DCO's drivers, loads and start kick moved into the shared fixture, the cycles and settle benches stopped at the slow corner. The cycles bench's operating point of the DCO (dco_state) and the settle bench's first table point (dco_refine) both ended in "Timestep too small" after dynamic gmin, true gmin and source stepping had failed. Both had run at slow before the change.

## Cause

The fixture carries the dco bench's nodesets, taken from an operating point at band 16 and fine code 512. They hold every code line at that code's levels, while the loop's decks drive other codes (band 20 near fine code 464 at slow), so Newton starts far from the solution at every code line. Without the nodesets the same deck converged at slow through dynamic gmin stepping.

## Fix

`model/loop.py` includes the fixture without its `.nodeset` lines in the decks of its own DCO table points and operating point (`dco_deck(..., nodesets=False)`). The dco bench and the model bench's decks keep them. With the change the cycles bench at slow gave 0 count errors and 81.8% correction, and the settle bench -3.70 ppm.

## Bench

`signoff sim signoff/arubang.toml cycles --corner slow` and the same for settle, schematic, before and after, and the failing deck rerun by hand without the nodesets.
