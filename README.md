# arubang

arubang is a fractional-N bang-bang digital PLL in IHP SG13G2. It makes 2.4 to 3.2 GHz from a 125 MHz reference for the clock of a wide stacked-memory PHY, whose speed bins change during training, so cold start and relock are built to be fast. Fractional bins come from a second-order error-feedback modulator with outputs -1 to +2, and the same loop runs in integer mode. The loop filter has two gears: the loop acquires in the high gear (about 6 MHz of bandwidth) and shifts to the low gear (about 2 MHz) when lock is detected.

```
 ref_in ─► ref_buffer ─► ref_clk ─┬─► window_latch ─► strongarm ─► sr_latch ─► early ─► logic (rtl/, falling edge of ref_clk)
                                  └─► retime_flop (run)                                   │ band[30:0], fine code, range_trim
                                                                                          ▼
 bias_ptat ─► vbn (every npn current source)        DCO: dco_core (3-stage ECL ring) + dco_coarse + dco_fine
                                                          │ ckv_p/n
                       clk_out_p/n ◄─ out_buffer ◄────────┤
                                                          ▼
    div_out ◄─ mmd_cmos_cell ◄─ cml_to_cmos ◄─ mmd_cml_cell ×3 ◄─ ckv        p[3:0] ◄─ retime_flop ◄─ dsm2 (on div_out)
```

The circuits are hand-written SPICE subcircuits under `spice/`, one leaf cell a file, on the kit's npn13G2, sg13_lv MOS, rppd and cap_cmim devices. The DCO's three cells are drawn by the scripts under `layout/`, and the benches simulate their extracted netlists. The logic is synthesisable SystemVerilog under `rtl/`, co-simulated in ngspice through `d_cosim` with Icarus. The loop benches are one Python script, `model/loop.py`.

## Results

The figures below come from `signoff run signoff/arubang.toml` and `signoff run signoff/dco.toml` in the CI run of this version (commit e859610). The three DCO cells are drawn, and every bench simulates their extracted netlists (capacitance only, MOS fingers merged, `make extracted`). The other blocks are schematics with estimated wire loads. The model rows run the loop model on parameters that the model bench measures at the same corner (band and fine tables, fine-step lags, divider delay and release, detector offset, and the noise estimates), so they are model figures on measurements of the extracted DCO and the schematics of the rest. Every jitter and phase-noise figure is an estimate from simulated sensitivities and device noise, because ngspice devices are silent in transient.

### Transistor and block rows at the typical corner

| Row | Limit | Figure | Run | View |
|---|---|---|---|---|
| range_low | at most 2.4 GHz | 1.807 GHz | dco bench | extracted DCO |
| range_high | at least 3.2 GHz | 3.772 GHz | dco bench | extracted DCO |
| band_overlap | at least 20% | 64.0% | dco bench | extracted DCO |
| duty_cycle | 47 to 53% | 48.09 to 51.65% (47.81 to 51.90% over the three corners) | buffer bench, 20 mismatch samples | extracted DCO, schematic buffer |
| power | at most 30 mW | 14.98 mW | power bench, integer mode near 3.0 GHz | extracted DCO, schematic rest |
| lock_typical | 0 count errors | 0 | cycles bench, every block on transistors | extracted DCO, schematic rest |
| correction_typical | at least 10% | 67.5% | cycles bench | extracted DCO, schematic rest |
| model_agreement | at most 20% | 10.9% | cycles bench, model from the same start | extracted DCO and model |
| settled_typical | at most 100 ppm | -23.45 ppm | settle bench, behavioural DCO and divider from the tables | extracted DCO tables, behavioural loop |
| modulator rows | exact mean, -1 to +2, σ within 10% | mean error 0, -1 to 2, σ(N - N_in) 0.714, σ(ΔN) 1.304 | modulator bench | logic |
| logic_bench | 0 failures | 2 of 188 (inside_band0 and relock_release_late, listed) | logic bench on the plant generated from the extracted DCO | logic |
| logic_reset | 0 unknown outputs | 0 | logic bench, reset in every sequencer state | logic |

### Closed loop and DCO range at each corner

| Row | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| range_low | at most 2.4 GHz | 1.807 GHz | 1.636 GHz | 2.059 GHz | dco bench |
| range_high | at least 3.2 GHz | 3.772 GHz | 3.390 GHz | 4.367 GHz | dco bench |
| band_overlap | at least 20% | 64.0% | 60.9% | 67.3% | dco bench |
| lock | 0 count errors | 0 | 0 | 0 | cycles bench |
| correction | at least 10% | 67.5% | 72.9% | 92.3% | cycles bench |
| model_agreement | at most 20% | 10.9% | 19.4% | 11.6% | cycles bench and model |
| settled | at most 100 ppm | -23.45 ppm | 2.11 ppm | -20.78 ppm | settle bench |

### Model rows at each corner

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| jitter_integer (estimate) | at most 8 ps | 6.74 ps | 5.58 ps | **8.20** ps |
| jitter_fractional (estimate) | at most 36 ps | 22.94 ps | 18.97 ps | 30.16 ps |
| cold_start | at most 8 µs | **14.44** µs | **14.35** µs | **14.38** µs |
| cold_start_integer | at most 8 µs | 7.22 µs | 7.22 µs | 7.30 µs |
| relock | at most 1.5 µs | **2.160** µs | **2.328** µs | **1.648** µs |
| relock_integer | at most 1.5 µs | **2.064** µs | **2.056** µs | **1.656** µs |
| fractional_spur (stretch, estimate) | at most -35 dBc | **-17.4** dBc | **-19.6** dBc | **-15.1** dBc |
| model_edge_cases | 0 | 0 | 0 | **1** |

Figures in bold miss their limit and stand on the pending list with their reasons. The lock and relock times take the later of the lock flag and the cycle from which the 33-cycle average of the modulator-corrected timing error stays within its final band (doc/notes/model-measured-gears.md).

The gears come from the model: high gear Kp 110 and Ki 96 in both modes, low gear Kp 37 and Ki 64 in fractional mode and Kp 14 and Ki 32 in integer mode (Kp in fine LSB, Ki in 1/64 LSB a cycle). They were chosen on the schematic and were not changed for the extracted DCO.

### Phase noise by source at the typical corner

Each source was run alone through the time-domain model, integer mode at N = 24 and fractional mode at N = 24 + 5/48, from 100 kHz to 62.5 MHz, on the model bench's parameters at typ from the CI run (extracted DCO). The bang-bang loop is not linear, so the jitter of each source with the loop is given rather than a share that adds up. A source can even lower the jitter by breaking up the loop's own limit cycle.

| Source, estimate | Integer jitter | Fractional jitter |
|---|---|---|
| loop alone, no noise (limit cycle and modulator quantization) | 5.09 ps | 17.71 ps |
| ring, thermal | 5.00 ps | 20.38 ps |
| ring, flicker | 4.29 ps | 20.52 ps |
| current-setting path, thermal | 5.94 ps | 21.96 ps |
| current-setting path, flicker | 4.31 ps | 20.34 ps |
| detector | 5.09 ps | 17.71 ps |
| reference buffer | 4.66 ps | 17.70 ps |
| all sources | 6.74 ps | 22.94 ps |

The run with all sources in integer mode lost lock once in its record. The fine step's up/down asymmetry (rho_e 0.44 at typ, from lags of -1.8 ns up and +1.7 ns down) comes from a ring that overshoots after a step up and lags after a step down, and the drawn fine DAC's mid nodes make it larger than on the schematic (rho_e 0.26, doc/notes/model-step-lag-window.md). Its analytic folded term, rho_e²·σ²(ΔN)/f_ref, is -73.2 dBc/Hz. With equal settling up and down, the noiseless fractional loop gives 17.19 ps against 17.71 ps.

![Phase noise by source](doc/plots/phase_noise_typ.png)

The plot is drawn by `doc/plots/plot_phase_noise.py` from the same parameters.

### Drawn DCO

The ring core, the coarse band array and the fine DAC are drawn by one KLayout script each (`layout/`), from the kit's PCells, and `signoff run signoff/dco.toml` checks them: DRC clean, LVS matched and extracted for every cell, and the range of the drawn DCO alone (`benches/dco_drawn.sp`) at every corner. Its layout fault (a band switch drawn without its gate contact) fails LVS as it must. The floorplan and the wiring of each cell are described in doc/dco_floorplan.md.

| Cell | Area | Extracted wiring |
|---|---|---|
| dco_core | 9,180 µm² | 533 fF |
| dco_coarse | 29,846 µm² | 745 fF |
| dco_fine | 12,118 µm² | 1,181 fF |

| Row of the drawn DCO alone | Limit | typ | slow | fast |
|---|---|---|---|---|
| range_low | at most 2.4 GHz | 1.811 GHz | 1.639 GHz | 2.056 GHz |
| range_high | at least 3.2 GHz | 3.772 GHz | 3.390 GHz | 4.367 GHz |

The extracted ring runs at 0.839, 0.834 and 0.833 of its bare schematic at bands 0, 16 and 31 at the typical corner (doc/notes/dco-extracted-ring.md), so the range still covers 2.4 to 3.2 GHz at every corner with range_trim at its nominal code, and no device was resized. The slower ring needs four more band units for 3.0 GHz, and the power row rises from 14.29 mW on the schematic (CI run of commit 79305a3) to 14.98 mW on the extracted DCO at typ.

![Drawn DCO cells](doc/plots/dco_layout.png)

![DCO tuning at the three corners](doc/plots/tuning.png)

The layout plot is drawn by `make layout-plot` from the GDS, and the tuning plot by `doc/plots/plot_tuning.py` from the dco bench logs of the CI run (extracted DCO; each bar is one band from fine code 0 to 1023).

### Whole loop

The whole transistor loop, a make target outside CI, locked at typ in 0.373 µs and held lock after the gear shift (runs/whole-typ.md, schematic). That run predates the present logic, the gears and the drawn DCO.

`signoff/pending` lists every row that is not met yet, at any corner, with its reason and best figure, and every part of the specification that is not built yet.

## Sign-off

The project needs the machine's `signoff` command (read `signoff help`). It judges every row of `signoff/arubang.toml`, which includes the specification's limits in `signoff/arubang.limits.toml`, and the drawn DCO in `signoff/dco.toml` (DRC, LVS, extraction, the range of the drawn cells alone and the layout fault). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other tools are used where they lie on the machine: ngspice 45 with its Icarus co-simulation library, Icarus Verilog 13, Yosys with read_slang, KLayout's Python module in `$PYTHON_EXE`, and the IHP SG13G2 PDK under `$PDK_ROOT`. Python packages are installed into `build/venv` from `requirements.txt`.

## Use

Run the settling loop at the typical corner:

```
make settle
```

It prints a line for each stage as it runs and its rows at the end, and takes about 8 minutes on one core. The bench's log is kept in `build/sim/settle-typ/spec/settle/typ/command.log`, beside the decks and waveforms of the run. `make settle CORNER=slow` runs another corner of the limits file.

Run the tests:

```
make test
```

Both commands set up the Python environment first. `make test` also runs the logic bench (`make logic`, about a minute), whose failed checks are printed and judged by the logic_bench row of `signoff run`. `make plant` runs the model bench at typ and writes the logic bench's plant file from it (about 10 minutes); run it whenever a block changes. `make crossings` runs the block benches at the crossings of the specification's ranges (runs/crossings.md). Other targets are `make cycles` (ten reference cycles on transistors, about 13 minutes), `make whole` (the whole transistor loop to 32 reference cycles after the gear shift, about an hour), and `make signoff` (every bench at every corner). The cycles and whole targets take a corner and keep their logs in the same way.

`make all` draws the DCO cells into `build/gds/` (`make gds`) and extracts them (`make extracted`), which every bench of `signoff run` needs. `make layout-plot` draws `doc/plots/dco_layout.png`.

| Folder | Contents |
|---|---|
| spice/ | Leaf cells and the parents dco, divider, detector and pll_analog |
| layout/ | One KLayout script for each drawn DCO cell, and the finger merger for the extracted netlists |
| rtl/ | Control logic |
| benches/ | Block decks, the shared DCO fixture, the modulator bench, the logic bench with its generated plant, the co-simulation wrapper and the behavioural DCO and divider of the settling run |
| model/ | The loop model (logic arithmetic, discrete-time loop, linearised loop, noise budget, figures, plant writer), the model bench's block measurements, and the loop script with the modes settle, cycles and whole |
| tests/ | Unit tests of the measurement code, the model and the finger merger, the model's comparison with the RTL, fault patches and the generator check |
| doc/ | Design review, logic description, DCO floorplan and design notes |
| runs/ | Recorded runs that are too long for CI |
