# dco bench over the search code

## Failure

The dco bench swept the 32 bands at range_trim 2 alone, so f_low_ghz and f_high_ghz judged band 0 and band 31 of one trim, while the band search now applies any code c = 4·trim + band from 0 to 59. Its transients were also sized for typ, slow and fast only (stop time for 0.85 of the fixture's guess), which leaves too few periods at slow_cold, where code 0 runs at 0.76 of its typ frequency.

## Fix

The bench now sweeps both fine ends of every search code (120 points), each code split into trim and band as the search splits it, and drives the trim lines with the band and fine lines. f_low_ghz is code 0 at fine code 0, f_high_ghz code 59 at fine code 1023, and overlap_pct and monotonic_faults compare neighbouring codes. Ten calibration transients spread over the current range (codes 0, 4, 11, 18, 24, 32, 41, 50 and 59, and code 24 at both fine ends for fine_lsb_khz) feed the map from supply current to frequency. The fixture's frequency guess stays written at range_trim 2, and a code's guess is taken c - 8 bands along it. The stop time now holds 21 periods at 0.72 of the guess and the time step gives 50 steps a period at 1.35 of it, which covers slow_cold and fast_hot_low.

benches/dco_drawn.sp reads code 0 and code 59 in the same way (every code line low, then every code line high).

## Cost

On the drawn DCO the bench took 257 s of simulation CPU at typ, 297 s at slow and 368 s at fast, 15.4 core-minutes for the three corners against the dco bench's 20 in the CI budget. It took 351 s at slow_cold and 305 s at fast_hot_low (`signoff sim ... dco --corner C`, extracted layout). On the schematic it took 216 s at typ, against 137 s for the 64 band ends of the old bench and the earlier core.
