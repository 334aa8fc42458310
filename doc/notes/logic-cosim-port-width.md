# Co-simulation hangs on a wide output port

## Failure

A d_cosim instance of `ctrl_cosim` with a single 110-bit output port never finished a transient in ngspice 45 with Icarus 13, not even 40 ns. A counter test module showed the same hang with an output port of 33 or 65 bits, while ports of 32 bits or less worked.

## Cause

The Icarus shim of ngspice (`ivlng`) keeps each port value in one 32-bit word. For a wider port the mask that walks the changed bits is shifted past the word, so its loop over changed bits never ends once a bit above the mask changes.

## Fix

`ctrl_cosim` puts `out_vec` out through four ports of at most 32 bits (`out_vec3` with 14 bits, then `out_vec2`, `out_vec1` and `out_vec0`). The shim concatenates ports in declaration order, most significant bit first, so the SPICE output list is unchanged and still runs from `lock` to `band0`. You must keep every port of a co-simulated module at 32 bits or less.

## Bench

A scratch d_cosim deck that drives `ctrl_cosim` with `early` toggling every 400 ns and reads the fine code through `dac_bridge` showed the hang, and showed the fine code following `early` after the fix. A 110-bit Johnson counter split into the same four ports confirmed the bit order. Neither deck is kept in the project.
