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

The circuits are hand-written SPICE subcircuits under `spice/`, one leaf cell a file, on the kit's npn13G2, sg13_lv and sg13_hv MOS, rppd and cap_cmim devices. The DCO's three cells are drawn by the scripts under `layout/`, and the benches simulate their extracted netlists. The logic is synthesisable SystemVerilog under `rtl/`, co-simulated in ngspice through `d_cosim` with Icarus. The loop benches are one Python script, `benches/loop/loop.py`, and the model bench measures the blocks with `benches/blocks/`.

## Results

doc/datasheet.md gives every row of the specification at each corner with its limit, figure, margin, run and view, generated from the sign-off run's `spec/values.csv` by `doc/datasheet.py`, together with the power, the area, the ports, the registers, the sequences and the plots. The three DCO cells are drawn, and every bench simulates their extracted netlists (capacitance only, MOS fingers merged, `make extracted`). The other blocks are schematics with estimated wire loads. The model rows run the loop model on parameters that the model bench measures at the same corner, so they are model figures on measurements of the extracted DCO and the schematics of the rest. Every jitter and phase-noise figure is an estimate, because ngspice devices are silent in transient.

The rows that are not met, each with its best figure, its attempts and its reason, are listed in `signoff/pending`. The main ones are:

- A lock time is the later of two figures: the cycle from which the 33-cycle average of the corrected timing error stays in its steady-state band on the noiseless run, and the last lock flag of three noisy runs that is held for the 5,200 cycles after it (doc/notes/attempts-relock_cold_start.md). With the six-step search over the trim and the band the cold start takes 7.18, 7.39 and 7.50 µs and the relock 0.928, 1.032 and 1.208 µs at typ, slow and fast (model bench on the redrawn, extracted DCO, clean-clone `.ci/run` of commit e1e06c7).
- The integer jitter misses 8 ps at typ (9.02 ps; 6.89 ps at slow and 7.68 ps at fast), same run, estimate. The redrawn fine DAC settles alike up and down, which keeps the folded term small (rho_e 0.051, -0.060 and 0.071), but its 1.3 to 1.9 ns lags add to the code delay of the routed logic (doc/notes/attempts-jitter_integer.md, logic-code-delay.md). The path from the decision to the ring current must become shorter.
- The fractional jitter includes the folded term in quadrature: 23.6, 17.9 and 21.7 ps against 36 ps, of which the term alone is 5.2, 5.7 and 7.5 ps (same run, doc/notes/noise-folded-term.md).
- The logic is routed with 0 violations and meets setup (+0.080 ns at slow, on the DCO code outputs) and hold (+0.033 ns at fast) with the trim in the search (flow bench, same run). Its power with the logic bench's switching activity is 13.8 mW at slow against an aim of 3 mW, most of it in the clock tree and the registers.
- The fractional spur, a stretch row, reaches -18.4 dBc against -35 dBc at typ (model bench, same run, estimate).
- The crossing rows hold the DCO's range and every npn under 1.6 V at every corner and at -20 and 105 °C with both supplies low, but one lv MOS of the divider's CMOS cell sees 1.34 V at typ and 1.40 V at fast, the divider's 5.0 GHz part misses divisions at -20 °C with low supplies at typ and slow, and the bias amplifier's first stage sees 1.71 V during a cold supply ramp (crossing and divider benches in the same run, bias bench by `signoff sim`, extracted DCO, schematic rest).
- The model edge cases at the top search code fail at slow and fast, because the check count's gain is fixed for 125 MHz and the ring compresses at its top codes, and the logic bench carries nine checks whose premise moved with the table by search code (signoff/pending).

The whole transistor loop, a make target outside CI, locked, shifted gear and held lock at typ and slow on the extracted DCO before its redraw and on an earlier divider. At fast it locked and shifted gear, but its time-out ended the run before the end of its tail (runs/whole.md, extracted DCO, schematic rest). The present design has not been run this way (signoff/pending review_whole_corners).

## Sign-off

The project needs the machine's `signoff` command (read `signoff help`). It judges every row of `signoff/arubang.toml`, which includes the specification's limits in `signoff/arubang.limits.toml`, and the drawn DCO in `signoff/dco.toml` (DRC, LVS, extraction, the range of the drawn cells alone and the layout fault). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

`signoff run signoff/arubang.toml --release` has not been run to its end. It was started once on a clean clone, at low priority beside the last CI run, and stopped unfinished when it could not end in the time left. Its release bars allow nothing open, so it cannot pass while the rows of `signoff/pending` stand.

Other tools are used where they lie on the machine: ngspice 45 with its Icarus co-simulation library, Icarus Verilog 13, Yosys with read_slang, KLayout's Python module in `$PYTHON_EXE`, and the IHP SG13G2 PDK under `$PDK_ROOT`. Python packages are installed into `build/venv` from `requirements.txt`.

## CI cost

`.ci/run` prints the CPU of every bench run at its end, from ngspice's `rusage` in each deck and the total that each command bench prints, and it fails when a run has no record. The clean-clone `.ci/run` of commit e1e06c7 took 51 minutes on 8 cores, over the 30-minute aim (signoff/pending, ci_time):

| Bench | Runs | Core-minutes |
|---|---|---|
| crossing | 9 | 38.7 |
| model | 3 | 38.4 |
| divider | 9 | 32.9 |
| buffer | 60 | 29.5 |
| dco | 3 | 27.0 |
| cycles | 3 | 26.8 |
| power | 1 | 11.6 |
| settle | 3 | 10.6 |
| detector, bias, dac, logic, modulator | 14 | 5.7 |
| faults | 8 | 35.2 |
| signoff/dco.toml (drawn deck) | 3 | 6.2 |
| all but the flow bench | | 262.7 |
| flow bench | 1 | 43.6 |

## Use

Run the settling loop at the typical corner:

```
make settle
```

It prints a line for each stage as it runs and its rows at the end, and takes about 4 minutes on one core. The bench's log is kept in `build/sim/settle-typ/spec/settle/typ/command.log`, beside the decks and waveforms of the run. `make settle CORNER=slow` runs another corner of the limits file.

Run the tests:

```
make test
```

Both commands set up the Python environment first. `make test` also runs the logic bench (`make logic`, about a minute), whose failed checks are printed and judged by the logic_bench row of `signoff run`. `make plant` runs the model bench at typ and writes the logic bench's plant file from it (about 10 minutes); run it whenever a block changes. `make crossings` runs the block benches and the crossing bench at the named crossings of the specification's ranges (runs/crossings.md), and `make crossing-model` runs the model bench on the crossing tables (runs/crossings_model.md). In CI the crossing bench (`benches/crossing`) and the divider bench run at every corner and, through the rows ending in _crossings, at -20 and 105 °C with both supplies low. Other targets are `make cycles` (ten reference cycles on transistors, about 7 minutes), `make whole` (the whole transistor loop to 32 reference cycles after the gear shift, about two hours of wall time a corner), and `make signoff` (every bench at every corner). The cycles and whole targets take a corner and keep their logs in the same way.

`make all` draws the DCO cells into `build/gds/` (`make gds`) and extracts them (`make extracted`), which every bench of `signoff run` needs. `make layout-plot` draws `doc/plots/dco_layout.png`.

| Folder | Contents |
|---|---|
| spice/ | Leaf cells and the parents dco, divider, detector and pll_analog |
| layout/ | One KLayout script for each drawn DCO cell, and the finger merger for the extracted netlists |
| rtl/ | Control logic |
| flow/ | The logic's script, configuration and constraints for the stock OpenROAD flow |
| benches/ | Block decks, the shared DCO fixture, the modulator bench, the logic bench with its generated plant, the co-simulation wrapper, the behavioural DCO and divider of the settling run, the loop benches with the modes settle, cycles and whole (`benches/loop/`), the model bench's block measurements (`benches/blocks/`) and the waveform measurements (`benches/measure.py`) |
| model/ | The loop model: logic arithmetic, discrete-time loop, linearised loop, noise budget, settling figure and plant writer. It runs no simulator |
| tests/ | Unit tests of the measurement code, the model and the finger merger, the model's comparison with the RTL, fault patches and the generator check |
| doc/ | Datasheet and its generators, design review, logic description, DCO floorplan and design notes |
| runs/ | Recorded runs that are too long for CI |
