# DCO table points read before the ring settles

## Failure

The cycles bench presets the fine code for the target from its DCO table, but in its ten-cycle run the DCO ran 468 ppm above the target before the reference started (`signoff sim signoff/arubang.toml cycles --corner typ`, extracted DCO, commit afcb637). A table point measured by the loop script at band 18, fine code 600 gave 3.01307 GHz, while the same deck run for 24 ns settled at 3.0148 GHz, 530 ppm higher.

## Cause

Each table point starts from the operating point at its code with a kick and measures the last four periods of a transient of about nine. The ring has not settled by then. In the 24 ns run it read 3.0520 GHz over the first eight periods and 3.0160 GHz over the next eight, the bench's window of periods four to eight gave 3.0132 GHz, and from 4 ns on it stayed within 10 ppm of 3.0148 GHz. The table is therefore low by about 500 ppm at every code, and the preset lands high by as much. At slow the ten-cycle run's DCO ran 1,377 ppm below the target before the first reference edge (cycles bench after the changes of loop-bench-cpu.md), so the error of the table differs between corners.

Stepping the codes inside one transient, with one operating point for the deck, was tried as a faster table (a copy of the loop script's table deck with the codes as PWL sources, typ, extracted DCO). After each fine or band step the frequency rang by 1 to 3 MHz for about 6 ns, and it then settled about 2 MHz above the fresh-start value of the same code (3.0422 against 3.0403 GHz at fine code 768, 3.0575 against 3.0555 GHz at band 19). Each code then needs 6 to 8 ns, against 3 ns for a fresh start, so the stepped table is slower for the same accuracy.

## Fix

Not made. The loop benches keep the present table, so that their rows keep their meaning. A table read after about 4 ns of settling would move the cycles bench's preset by about 500 ppm onto the target and the model's start with it, and so change model_agreement, which has 0.8% of margin at slow. That change needs its own runs at the three corners.
