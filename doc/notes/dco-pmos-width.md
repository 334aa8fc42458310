# Wide pmos gave too little current

## Failure

The first tail mirror of the DCO core had a sensing pmos of w=60u in one finger and a copy of w=20u. The copy carried 257 uA for 300 uA in the sense device, not the 100 uA that the 1:3 ratio asks for, and the ring ran at 12 GHz with 8 mA.

## Cause

The kit's lv pmos model does not scale a single finger beyond about 10 um: at equal bias w=60u carried 351 uA and w=20u carried 292 uA. The ratio of the two devices was therefore near 1.2, not 3.

## Fix

Every wide device in the DCO is split into fingers of 5 um or less with `ng` (the sense pmos is w=60u ng=12, the copy w=20u ng=4). The mirror then gives 100 uA for 300 uA.
