# Simulation stuck in the band search

## Failure

The first logic-bench run stopped advancing time as soon as the search started, with vvp using all of its CPU.

## Cause

The rounding of the targets was an `always_comb` block that cleared a variable and then added to it in a loop. Icarus 13 puts a variable that the block writes and reads back into the block's sensitivity list, so every intermediate write woke the block again.

## Fix

The rounding is a function, called from continuous assignments. The search then ran, and the twelve cold starts locked.

## Bench

`vvp -n logic_tb.vvp +only=cold` with the first search, logic view.
