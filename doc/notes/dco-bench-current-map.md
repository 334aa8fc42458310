# Band table from the supply-current map

## Failure

The dco bench read all 64 band ends settled, in four transients with PWL band schedules (dco-bench-operating-point.md). It took 916, 734 and 1018 s of CPU at typ, slow and fast, 44.5 core-minutes against the bench's target of 20 (`signoff sim signoff/arubang.toml dco --corner CORNER`, extracted DCO).

## Cause

A settled read costs about 3 ns of settling after each band step and then its periods, so 64 settled reads cost about as much as the operating points that the four transients had saved.

## Fix

The ring's frequency depends on the codes almost only through its tail current, and it rises smoothly with that current. The bench (`python3 -m benches.dco_table`, in `benches/dco_table.py`) is a command bench that reads the current at every band end and the frequency at a few codes only:

1. One DC sweep of a code index walks through the 64 band ends (band 0 at fine 0 and 1023, band 1 at 1023 and 0, and so on) in steps of a quarter, so every point starts from the one before. The code drivers of `benches/dco_fixture.inc` follow the index (`index_drivers` of `benches/blocks/blocks.py`), and the DCO supply current `i(vdco)` is read at each band end's operating point.
2. Eight calibration transients, each from its own operating point at its code, read the frequency over 20 whole periods. The read starts 3.5 ns after the start kick, or, at band 0 fine 0, which starts from the operating point alone, 4.5 ns after the ring first reaches 0.1 V. The time at which it does is `start_ns`. The stop time holds 21 periods at 0.85 of the fixture's guess, and a read that does not find its periods fails the bench.
3. A monotonic PCHIP map of supply current to frequency through the calibration reads gives every other band end's frequency. A band end whose current lies outside the calibrated currents fails the bench.

| Calibration code (band, fine) | Used for |
|---|---|
| 0, 0 | range_low, start_ns, map |
| 3, 1023 and 7, 1023 | map |
| 16, 0 and 16, 1023 | fine_lsb_khz, dco_vcc_ma, map |
| 22, 1023 and 27, 1023 | map |
| 31, 1023 | range_high, map |

Each calibration transient's current at its operating point must agree with the sweep's within 0.01% (they agree within 0.00002% at the three corners), which catches a sweep that has converged to another state. When KLU misses an operating point, ngspice goes on with the next analysis, and the bench then runs only the sweep or the transients that are missing again with the sparse solver. KLU found every operating point in the runs below, so that path has run only in the unit tests. The bench prints the whole table in its log as `table band B fine F ghz X ma I`.

The informational figures are kept. `band_step_mhz` takes band 31 at fine 0 from the map. `fine_lsb_khz` comes from the two reads of band 16, and `dco_vcc_ma` is the mean DCO current over their read windows, as before. `monotonic_faults` still counts band steps whose frequency does not rise, but because the map is monotonic it now checks the order of the band ends' currents. `halves_pct` is the largest difference between the two 10-period halves of a calibration read.

### Accuracy of the map

The map was checked at typ against the settled 20-period reference of all 64 band ends (hand run of a signoff-written deck, extracted DCO, 4.456 ps time step, 1654 s of CPU, dco-bench-operating-point.md). Built from the reference's own frequencies at the eight calibration codes and the bench's sweep currents, the map reproduces the other 56 band ends within 0.054% (band 7 and 8 at fine 0), with 0.023% rms, and gives an overlap of 65.27% against the reference's 65.40%.

The map's error has a pattern. At equal supply current a band end at fine 0 runs 0.02 to 0.05% faster than one at full fine, so the fine-0 ends between calibration codes map slightly high and the full-fine ends slightly low. Seven other hand-picked sets of seven to nine codes gave 0.062 to 0.11% at most. A search over every choice of two to four codes beside band 0 at fine 0, band 16 at both ends and band 31 at full fine found no set better than 0.040%, which band 0 at full fine sets, but its best sets crowd the codes into bands 12 to 21. The evenly spaced set above is kept, because it does not rely on the shape of the curve at typ, and the other corners have no reference.

### Time step

Every calibration transient has its own time step, 50 steps a period at 1.18 times the fixture's guess for its code (the fastest corner), so about 59 at typ. With trap this reads every frequency about 0.13% low at typ and up to 0.19% at fast, the same share at every code, so the overlap is unaffected and only the range figures move. The same bench with 100 steps a period took 277 s at typ in place of 167 s and gave 1.80684 and 3.79135 GHz (0.10% higher) and the same overlap within 0.001 points.

The reference ran every code at 4.456 ps, which is 59 steps a period at band 31 and 124 at band 0, so the bench's low bands read up to 0.1% lower than the reference from the time step alone. Against the reference the bench's band ends differ by at most 0.175% (band 0 at full fine) and 0.092% rms, 0.083% low on average. With the time step's share removed (-0.19% at 50 steps a period, scaled with the inverse square of the steps a period), they differ by at most 0.073% and 0.029% rms.

### Results

`signoff sim build/dco2.toml dco --corner CORNER`, where build/dco2.toml is signoff/arubang.toml with the dco bench as the command bench above, extracted DCO cells with schematic bias, divider cell and buffer loads. The four-transient deck is the one that the bench replaces, and the CI run of commit 6a4954c used the 67-transient deck before it.

| Corner | Deck | f_low_ghz | f_high_ghz | overlap_pct | CPU |
|---|---|---|---|---|---|
| typ | CI run of 6a4954c | 1.807 | 3.772 | 64.01 | |
| typ | four transients | 1.8062 | 3.7881 | 64.47 | 916 s |
| typ | current map | 1.80504 | 3.78753 | 65.31 | 167 s |
| slow | CI run of 6a4954c | 1.636 | 3.390 | 60.93 | |
| slow | four transients | 1.6385 | 3.3882 | 61.22 | 734 s |
| slow | current map | 1.63747 | 3.38843 | 62.02 | 177 s |
| fast | CI run of 6a4954c | 2.059 | 4.367 | 67.35 | |
| fast | four transients | 2.0540 | 4.3944 | 66.67 | 1018 s |
| fast | current map | 2.05193 | 4.39420 | 67.70 | 197 s |

| Corner | band_step_mhz | fine_lsb_khz | dco_vcc_ma | start_ns | halves_pct | monotonic_faults |
|---|---|---|---|---|---|---|
| typ | 59.059 | 164.60 | 2.6184 | 1.996 | 0.013 | 0 |
| slow | 52.606 | 134.96 | 2.9486 | 2.326 | 0.007 | 0 |
| fast | 69.301 | 207.50 | 2.4884 | 1.226 | 0.008 | 0 |

The three corners took 541 s of CPU, 9.0 core-minutes against 44.5 for the four-transient deck. The range figures agree with that deck within 0.10%. The difference comes from the time step, because that deck read band 0 in a transient whose step was set by band 15, about 76 steps a period at every corner, and band 31 at about the same step as now. The overlap comes out 0.8 to 1.0 points higher at every corner and, at typ, within 0.1 points of the reference, because the four-transient deck's 6-period reads after 3 ns deviate from settled reads by up to 0.08% (dco-bench-operating-point.md). `start_ns` rises from 1.615 to 1.996 ns at typ because the start from the operating point alone depends on the time step, which is now 9.4 ps at band 0 against 6.3 ps.
