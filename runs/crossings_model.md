# Model bench at the crossings

The model bench measures every block at a crossing of the specification's ranges and runs the
loop model on those measurements: the DCO table by search code, the fine-step lags, the divider,
the detector and the noise estimates, with the extracted DCO cells and the other blocks on their
schematics. You write this file with `make crossing-model`, which runs
`signoff sim runs/crossings.toml model --corner CORNER` at slow_cold and fast_hot_low and then
`python3 -m benches.blocks.record`. A corner whose bench failed gives its failure in place of
figures, because no model figure exists without the block measurements.

The table below was made on the DCO before its redraw (uncascoded ring, 16-unit base, first drawn fine DAC). On the redrawn DCO `make crossing-model` was run once: at slow_cold the model bench failed with "DCO at code 0 (trim 0, band 0), fine 0 gives 5 edges", because its rough calibration transient is sized for a higher frequency than the 1.23 GHz that code 0 gives there, and the run at fast_hot_low was stopped unfinished to leave the machine to a CI run. The cold starts on the redrawn DCO's crossing tables are therefore not recorded yet.

| Figure | slow_cold | fast_hot_low |
|---|---|---|
| cold start, fractional | failed | 7.44 us |
| cold start, integer | failed | 7.048 us |
| relock, fractional | failed | 0.912 us |
| relock, integer | failed | 0.912 us |
| jitter, integer (estimate) | failed | 9.774 ps |
| jitter, fractional with the folded term (estimate) | failed | 46.67 ps |
| jitter, fractional, time-domain run alone (estimate) | failed | 31.28 ps |
| folded term alone (estimate) | failed | 34.63 ps |
| up/down asymmetry rho_e | failed | 0.272 |
| edge cases that end wrong | failed | 1 |

At slow_cold the bench failed: `model: FAILED: DCO at code 0 (trim 0, band 0), fine 0 gives 4 edges`
