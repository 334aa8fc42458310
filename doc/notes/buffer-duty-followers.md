# Duty cycle with split ring followers

## Design

Each ring stage and the output column now drive their outputs through three followers of Nx=2 a side in place of one of Nx=6 (doc/notes/buffer-duty-margin.md found the single follower and its sink to set most of the duty error, because the kit draws one area for each npn13G2 instance whatever its Nx). The follower sinks stay single instances. The buffer bench was run on the drawn DCO with its 20 mismatch samples at each corner of the limits file (`signoff sim signoff/arubang.toml buffer --corner C --samples 20`, extracted DCO cells, schematics of the bias, divider cell and buffer).

| Corner | Output duty (%) | ckv duty (%) | Output duty sigma (%) | Worst sample | Margin to 47 or 53 % |
|---|---|---|---|---|---|
| typ | 48.114 to 51.516 | 48.914 to 51.436 | 1.00 | 10 | 1.11 |
| slow | 47.792 to 51.760 | 48.838 to 51.390 | 1.14 | 10 | 0.79 |
| fast | 48.141 to 51.762 | 48.869 to 51.688 | 1.04 | 10 | 1.14 |

The duty_cycle row is met at every sample with at least 0.79% to spare. The margin is not larger than with the single followers (48.27 to 51.90% at slow before), because the added instances draw new areas for every sample, so the fixed seeds now meet other worst cases. At slow sample 10 the ring gives 49.08% on ckv and the buffer moves it to 47.79%, so the buffer pair now sets the worst sample.

## ckv levels

The divider sees ckv at these levels on the drawn DCO (dco bench calibration reads, extracted layout, the last 20 periods of each read). The swing is the peak-to-peak of one side, and the common mode is the mean of both sides.

| Corner | Code near 3.2 GHz | Frequency (GHz) | Swing a side (V) | Common mode (V) | Swing at code 0 and code 59 (V) |
|---|---|---|---|---|---|
| typ | 24, fine 1023 | 3.092 | 0.310 | 1.607 | 0.267, 0.348 |
| slow | 32, fine 1023 | 3.099 | 0.315 | 1.544 | 0.253, 0.345 |
| fast | 18, fine 1023 | 3.189 | 0.293 | 1.701 | 0.265, 0.333 |
| slow_cold | 50, fine 1023 | 3.263 | 0.344 | 1.408 | 0.278, 0.356 |
| fast_hot_low | 11, fine 1023 | 3.219 | 0.270 | 1.591 | 0.243, 0.323 |

## Start table

The buffer bench starts its search from benches/buffer_table.inc. Its points now come from the dco bench's code tables on the drawn DCO, because the base of 24 units moved every band at range_trim 2 by eight codes. The searches then took two runs a sample (three in 2 of the 20 fast samples). At the slow corner samples 8 and 19 found 3.2 GHz at range_trim 3, and every other sample at range_trim 2.

## Runs

| Run | Command | Corner | View |
|---|---|---|---|
| buffer | `signoff sim signoff/arubang.toml buffer --corner C --samples 20 -j 1 --out DIR` | typ, slow, fast | extracted DCO |
| dco | `signoff sim signoff/arubang.toml dco --corner C --out DIR`, `signoff sim runs/crossings.toml dco --corner C --out DIR` | typ, slow, fast, slow_cold, fast_hot_low | extracted DCO |
