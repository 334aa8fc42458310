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

Every figure below comes from the benches of `signoff run signoff/arubang.toml` (each run named in the table) at the typical corner (tt, 27 °C, VDD 1.2 V, VCC 2.5 V) on the schematic, with estimated wire loads. No layout exists yet, and the model rows are not built, so they stand on the pending list.

| Row | Limit | Figure | Run | View |
|---|---|---|---|---|
| range_low | at most 2.4 GHz | 1.968 GHz | dco bench | schematic |
| range_high | at least 3.2 GHz | 4.112 GHz | dco bench | schematic |
| band_overlap | at least 20% | 65.1% | dco bench | schematic |
| duty_cycle | 47 to 53% | 48.17 to 52.31% | buffer bench, 20 mismatch samples | schematic |
| power | at most 30 mW | 14.29 mW at 2.987 GHz | power bench, integer mode at 3.0 GHz | schematic |
| lock_typical | 0 count errors | 0 | cycles bench, every block on transistors | schematic |
| correction_typical | at least 10% | 81.6% (settling from 90% to 50% in 36.1 ns) | cycles bench | schematic |
| settled_typical | at most 100 ppm | 5.07 ppm (gear shift at 0.404 µs) | settle bench, behavioural DCO and divider | schematic and behavioural |
| modulator rows | exact mean, -1 to +2, σ within 10% | mean error 0, -1 to +2, σ(N - N_in) 0.714, σ(ΔN) 1.304 | modulator bench | logic |
| jitter, cold start, relock, spur | see the limits | not measured | model | pending |

The whole transistor loop, a make target outside CI, locked at typ in 0.373 µs and held lock after the gear shift (runs/whole-typ.md, schematic).

`signoff/pending` lists every row that is not met yet, at any corner, with its reason, and every part of the specification that is not built yet.

## Sign-off

The project needs the machine's `signoff` command (read `signoff help`). It judges every row of `signoff/arubang.toml`, which includes the specification's limits in `signoff/arubang.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other tools are used where they lie on the machine: ngspice 45 with its Icarus co-simulation library, Icarus Verilog 13, Yosys with read_slang, and the IHP SG13G2 PDK under `$PDK_ROOT`. Python packages are installed into `build/venv` from `requirements.txt`.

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

Both commands set up the Python environment first. Other targets are `make cycles` (ten reference cycles on transistors, about 13 minutes), `make whole` (the whole transistor loop to 32 reference cycles after the gear shift, about an hour), and `make signoff` (every bench at every corner). The cycles and whole targets take a corner and keep their logs in the same way.

| Folder | Contents |
|---|---|
| spice/ | Leaf cells and the parents dco, divider, detector and pll_analog; `spice/gen/` holds the scripts that write the generated cells |
| rtl/ | Control logic |
| benches/ | Block decks, the modulator bench, the co-simulation wrapper and the behavioural DCO and divider of the settling run |
| model/ | Loop script with the modes settle, cycles and whole, and the measurement code |
| tests/ | Unit tests of the measurement code, the logic testbench and the generator check |
| doc/ | Design review, logic description, DCO floorplan and design notes |
| runs/ | Recorded runs that are too long for CI |
