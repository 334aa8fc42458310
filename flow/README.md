# Logic flow

The control logic (`rtl/*.sv`, top `arubang_ctrl`) goes through the OpenROAD flow scripts at `$FLOW_HOME` for the platform ihp-sg13g2, unchanged, from synthesis to the routed and extracted layout. `run_flow.py` runs the flow in `build/flow/`, times the routed layout once at each corner with the committed SDC, and prints the figures that sign-off reads.

## Running it

Run the script from the project root:

```
python3 flow/run_flow.py
```

It needs `make`, `yosys` (with its built-in `read_slang`), `openroad` and the flow scripts at `$FLOW_HOME`, and nothing else. The flow uses `NUM_CORES` threads, three by default. The work folder is deleted at the start of every run, because the flow's make would otherwise keep stale stages. The flow's log is `build/flow/flow.log`, and the timing of each corner is in `build/flow/sta_slow.log` and `build/flow/sta_fast.log`.

The script exits non-zero when a tool, a result or a report section is missing, or when the flow fails. sign-off stops it after the 40 minutes that the bench allows. It prints these lines at the end:

| Figure | Meaning |
|---|---|
| `route_violations` | violations left by the detailed router |
| `setup_slack_ns` | worst setup slack over the slow and fast corners, 5% derate |
| `hold_slack_ns` | worst hold slack over the slow and fast corners, 5% derate |
| `cell_count` | standard cells of the final layout, from the flow's metrics |
| `area_um2` | their area |
| `power_mw` | the flow's power report at the two clock rates, the larger corner (an estimate of the flow, with its default switching activity) |
| `flow_seconds` | wall time of the whole script |

Each corner is timed in its own OpenROAD session on `6_final.odb` and the flow's extracted `6_final.spef`, with only that corner's Liberty loaded. The extraction has one parasitic corner, so both corners use the same wires.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the RTL is SystemVerilog |
| `ABC_CLOCK_PERIOD_IN_PS` | 3636 | the faster clock, div_clk |
| `CORNERS` | slow fast | the flow repairs both corners, from `sg13g2_stdcell_slow_1p08V_125C.lib` and `sg13g2_stdcell_fast_1p32V_m40C.lib` |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 50%, 0.65 | at 60% the detailed router was no faster and had 1,311 violations 30% into its first pass |
| `CTS_CLUSTER_SIZE` | 8 | the Liberty fanout limit of 8 also holds on clock nets |
| `CTS_BUF_DISTANCE` | 100 um | |
| `MAKE_TRACKS` | `make_tracks.tcl` | Metal1 to Metal5 on 0.48 um in x and 0.42 um in y, the cells' grid |
| `FASTROUTE_TCL` | `fastroute.tcl` | layer adjustment 0.3 |
| `FILL_CELLS` | fill_1, fill_2 | no decap cells |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `post_cts.tcl` | repair after the tree with the SDC read again and the clocks propagated |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 0.05 ns | |
| `TNS_END_PERCENT`, `SKIP_LAST_GASP` | 5%, 1 | keeps the repair within CI time while many paths fail (doc/notes/flow-repair-effort.md) |
| `PRE_GLOBAL_ROUTE_TCL` | `pre_grt.tcl` | caps the repair after global routing at 200 iterations, for the same reason |

## Constraints

`arubang_ctrl.sdc` is the one SDC of the flow and of the final timing. Every delay is counted from the edge at the clock port, because the detector and the retiming flop take ref_clk and div_out ahead of the logic's clock tree.

| Clock | Period | Note |
|---|---|---|
| clk_ref | 8.0 ns (125 MHz) | the logic acts on the falling edge |
| div_clk | 3.636 ns (275 MHz) | div_out, 4.4 GHz at modulus 16 |

Both clocks have 0.1 ns of setup and 0.05 ns of hold uncertainty. Cell and net delays are derated by 5% (0.95 early, 1.05 late).

| Port | Clock edge | Max | Min | Source |
|---|---|---|---|---|
| early (in) | clk_ref rise | 0.964 ns | 0 | decision settling time at slow, detector bench in CI run of commit e859610 (schematic) |
| bin_sel, bin_go, reg_addr, reg_wdata, reg_we (in) | clk_ref rise | 2.0 ns | 0 | host budget, a quarter period |
| reg_rdata, lock, lol, cal_fail, gear_high (out) | clk_ref rise | 2.0 ns | 0 | host budget, a quarter period |
| band, range_trim, fine_msb, fine_lsb (out) | clk_ref fall | 7.0 ns | 0 | codes settled within 1 ns of the falling edge |
| div_run (out) | clk_ref rise | 0.1 ns | -0.25 ns | retiming flop setup and hold, estimates |
| p (out) | div_clk rise | 0.1 ns | -0.25 ns | retiming flop setup and hold, estimates |
| rst_n (in) | | 8.0 ns bound | no hold | reaches only the reset synchronizer |

No bench measures the retiming flop's setup or hold, so its figures are estimates from `spice/retime_flop.sp`. Its master latches close five gate delays after the clock edge. The setup time takes no credit for that delay, and the hold time is five gate delays at the slow corner with margin.

The two clocks are asynchronous. The Gray count of `freq_counter` is the only path from div_clk to clk_ref, and it is bounded by one div_clk period into the first synchronizer stage. The settings that go from clk_ref to div_clk (the ratio, the modulator mode and clear, and the counter reset) change only while the divider is held or at the start of a search, and they get the same bound. Hold is not checked across the crossings.

## Results

No run has reached the end of the flow yet, because detailed routing does not finish within the bench's 40 minutes (doc/notes/flow-route-time.md). The figures below come from the global-route stage. The 60% run is the one that `signoff sim signoff/arubang.toml flow` started on 3 cores, and its figures are the flow's own metrics. The 50% run is an earlier run of `python3 flow/run_flow.py` on 2 cores, whose global-route database was timed at the slow corner with placement parasitics and this SDC.

| Figure | Value | Run |
|---|---|---|
| worst setup slack, slow and fast | -5.36 ns | 60% run, flow metric |
| worst hold slack, slow and fast | 0.056 ns | 60% run, flow metric |
| standard cells | 17,317 (11,367 after synthesis) | 60% run, flow metric |
| standard-cell area | 229,835 um² | 60% run, flow metric |
| power at the slow corner (estimate) | 31.8 mW | 50% run, default switching activity |
| routing violations | not measured | |

Setup misses at the slow corner, 50% run:

| Path | Slack | Note |
|---|---|---|
| early to the DAC code registers of `loop_filter` | -5.17 ns | doc/notes/flow-loop-filter-half-cycle.md |
| `dsm2` error feedback on div_clk | -4.73 ns | doc/notes/flow-modulator-div-clock.md |
| `band_search` target to `remainder` | -4.56 ns | doc/notes/flow-search-target.md |
| host writes into `bin_regs` | -3.25 ns | doc/notes/flow-register-port.md |
| `reg_rdata` to the host | -2.84 ns | doc/notes/flow-register-port.md |
| DCO code outputs (`band`, `fine_msb`) | -1.14 ns | the clock tree's 1.1 ns latency at slow exceeds the 1 ns budget |
| `lock`, `gear_high` to the host | -0.43 ns, -0.78 ns | |

The Gray count meets its bound with 3 ns to spare, while the settings into `dsm2` miss theirs by 4.50 ns. `p` meets the retiming flop's estimated setup with 0.5 ns to spare.
