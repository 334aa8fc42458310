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

The circuits are hand-written SPICE subcircuits under `spice/`, one leaf cell a file, on the kit's npn13G2, sg13_lv MOS, rppd and cap_cmim devices. The logic is synthesisable SystemVerilog under `rtl/`, co-simulated in ngspice through `d_cosim` with Icarus. The loop benches are one Python script, `model/loop.py`.

## Results

The figures below come from the benches of `signoff run signoff/arubang.toml` on the schematic with estimated wire loads, in the CI run of this version. No layout exists yet. The model rows run the loop model on parameters that the model bench measures at the same corner (band and fine tables, fine-step lags, divider delay and release, detector offset, and the noise estimates), so they are model figures on schematic measurements. Every jitter and phase-noise figure is an estimate from simulated sensitivities and device noise, because ngspice devices are silent in transient.

### Transistor and block rows at the typical corner

| Row | Limit | Figure | Run | View |
|---|---|---|---|---|
| range_low | at most 2.4 GHz | 1.966 GHz | dco bench | schematic |
| range_high | at least 3.2 GHz | 4.112 GHz | dco bench | schematic |
| band_overlap | at least 20% | 65.0% | dco bench | schematic |
| duty_cycle | 47 to 53% | 48.17 to 52.32% (47.67 to 52.55% over the three corners) | buffer bench, 20 mismatch samples | schematic |
| power | at most 30 mW | 14.29 mW | power bench, integer mode at 3.0 GHz | schematic |
| lock_typical | 0 count errors | 0 | cycles bench, every block on transistors | schematic |
| correction_typical | at least 10% | 83.4% | cycles bench | schematic |
| model_agreement | at most 20% | 4.6% (model 33.98 ns against 35.62 ns on transistors) | cycles bench, model from the same start | schematic and model |
| settled_typical | at most 100 ppm | 37.44 ppm | settle bench, behavioural DCO and divider | schematic and behavioural |
| modulator rows | exact mean, -1 to +2, σ within 10% | mean error 0, -1 to +2, σ(N - N_in) 0.714, σ(ΔN) 1.304 | modulator bench | logic |
| logic_bench | 0 failures | 1 of 189 (inside_band0, listed) | logic bench on the generated plant | logic |
| logic_reset | 0 unknown outputs | 0 | logic bench, reset in every sequencer state | logic |

### Closed loop and DCO range at each corner

| Row | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| range_low | at most 2.4 GHz | 1.966 GHz | 1.762 GHz | 2.252 GHz | dco bench |
| range_high | at least 3.2 GHz | 4.112 GHz | 3.653 GHz | 4.811 GHz | dco bench |
| band_overlap | at least 20% | 65.0% | 60.6% | 67.0% | dco bench |
| lock | 0 count errors | 0 | 0 | 0 | cycles bench |
| correction | at least 10% | 83.4% | 81.8% | 103.0% | cycles bench |
| model_agreement | at most 20% | 4.6% | 15.7% | 11.7% | cycles bench and model |
| settled | at most 100 ppm | 37.44 ppm | -3.70 ppm | 29.83 ppm | settle bench |

The settling times behind model_agreement are 35.62, 36.89 and 29.04 ns on transistors against 33.98, 42.70 and 25.64 ns in the model, at typ, slow and fast.

### Model rows at each corner

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| jitter_integer (estimate) | at most 8 ps | 7.62 ps | 5.27 ps | **8.47 ps** |
| jitter_fractional (estimate) | at most 36 ps | 25.1 ps | 18.0 ps | 32.2 ps |
| cold_start | at most 8 µs | **16.46 µs** | **15.98 µs** | **15.88 µs** |
| cold_start_integer | at most 8 µs | 6.84 µs | 7.12 µs | 7.00 µs |
| relock | at most 1.5 µs | 1.376 µs | **1.816 µs** | 1.432 µs |
| relock_integer | at most 1.5 µs | 1.440 µs | **1.984 µs** | 1.312 µs |
| fractional_spur (stretch, estimate) | at most -35 dBc | **-16.8 dBc** | **-19.8 dBc** | **-14.2 dBc** |
| model_edge_cases | 0 | 0 | 0 | **1** |

Figures in bold miss their limit and stand on the pending list with their reasons. The lock and relock times take the later of the lock flag and the cycle from which the 33-cycle average of the modulator-corrected timing error stays within its final band. The lock flag alone comes at 6.8 to 6.9 µs in the fractional cold starts, and the cold-start misses come from that rule, whose band the estimated DCO noise makes the average leave long after the loop has settled (doc/notes/model-measured-gears.md).

The gears come from the model: high gear Kp 110 and Ki 96 in both modes, low gear Kp 37 and Ki 64 in fractional mode and Kp 14 and Ki 32 in integer mode (Kp in fine LSB, Ki in 1/64 LSB a cycle). The linearised loop gives an open-loop crossover near 5.8 MHz in the high gear and 2.0 MHz in the low gear in fractional mode.

### Phase noise by source at the typical corner

Each source was run alone through the time-domain model, integer mode at N = 24 and fractional mode at N = 24 + 5/48, from 100 kHz to 62.5 MHz. The bang-bang loop is not linear, so the jitter of each source with the loop is given rather than a share that adds up. A source can even lower the jitter by breaking up the loop's own limit cycle.

| Source, estimate | Integer jitter | Fractional jitter |
|---|---|---|
| loop alone, no noise (limit cycle and modulator quantization) | 5.48 ps | 22.11 ps |
| ring, thermal | 5.83 ps | 21.73 ps |
| ring, flicker | 5.16 ps | 22.24 ps |
| current-setting path, thermal | 6.25 ps | 22.12 ps |
| current-setting path, flicker | 4.79 ps | 20.73 ps |
| detector | 5.48 ps | 22.11 ps |
| reference buffer | 5.48 ps | 22.11 ps |
| all sources | 7.62 ps | 25.13 ps |

The fine step's up/down asymmetry (rho_e 0.26 at typ) comes from a ring that overshoots after a step up and lags after a step down. Its analytic folded term, rho_e²·σ²(ΔN)/f_ref, is -77.8 dBc/Hz, against -89.7 dBc/Hz that the noiseless time-domain run shows from 100 kHz to 1 MHz.

![Phase noise by source](doc/plots/phase_noise_typ.png)

The plot is drawn by `doc/plots/plot_phase_noise.py` from the model bench's parameters at typ.

### Whole loop

The whole transistor loop, a make target outside CI, locked at typ in 0.373 µs and held lock after the gear shift (runs/whole-typ.md, schematic). That run predates the present logic and gears.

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
