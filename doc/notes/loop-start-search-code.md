# Start codes of the loop benches and the power deck

The settle, cycles and whole runs start from preset codes, and so does the power deck. Since the band search covers the trim, these codes come from the DCO table by search code and are split as the logic splits them (`split_code`), in place of a band at a fixed trim of 2.

The loop benches measure the code themselves, because benches share no results. `find_code` runs a secant search over the search codes at fine code 512 for the search code nearest the target (3.013 GHz), one transient a code, and `transistor_preset` or the settle run then interpolates the fine code in that code's row. The logic is compiled with the preset trim as its reset trim (RESET_TRIM), so range_trim holds it from the first cycle, and the transistor decks set the trim lines to it. The cycles bench hands the same trim, band and fine line to the model's step settling. The settle run's behavioural DCO holds the rows of the preset code at its one trim, by the logic's band, because the logic never changes the trim in that run.

The power deck is a fixed deck, so its generator (`benches/gen/power_deck.py`) takes the code from the typical plant file (benches/logic/plant_typ.txt): the search code whose fine range puts 3.0 GHz nearest mid-scale, and the fine code interpolated in its row. `make plant` writes the plant file and then the deck, so both follow the same model bench run.

| Bench | Corner | Start | Figure |
|---|---|---|---|
| settle | typ | code 26 (trim 3, band 14), integral 633, the target at fine code 620.9 plus 2 MHz | freq_error_ppm −2.20, gear shift at 0.360 us, 134 s of simulation CPU |
| settle | slow | code 32 (trim 4, band 16), integral 675, the target at fine code 659.0 plus 2 MHz | freq_error_ppm 17.83, gear shift at 0.425 us, 170 s of simulation CPU |
| settle | fast | code 19 (trim 1, band 15), integral 670, the target at fine code 660.2 plus 2 MHz | freq_error_ppm 7.92, gear shift at 0.360 us, 173 s of simulation CPU |
| cycles | typ | code 26 (trim 3, band 14), integral 621 | count_errors 0, correction_pct 66.8, settling 42.65 ns against 38.09 ns in the model (10.7%), 278 s of simulation CPU |
| cycles | slow | code 32 (trim 4, band 16), integral 661 | count_errors 0, correction_pct 72.1, settling 41.44 ns against 48.71 ns in the model (17.5%), 373 s of simulation CPU |
| power | typ | code 26 (trim 3, band 14), fine code 540 | total_mw 14.998 at 3.0093 GHz, 345 s of analysis time |

The runs are `signoff sim signoff/arubang.toml BENCH --corner CORNER --out local_runs/BENCH-CORNER` with the extracted DCO cells and the other blocks on their schematics. The whole transistor loop (`make whole`) was not run. Before the change the power deck held band 18 at trim 2, the same search code 26 at another split.
