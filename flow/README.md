# Logic flow

The control logic (`rtl/*.sv`, top `arubang_ctrl`) goes through the OpenROAD flow scripts at `$FLOW_HOME` for the platform ihp-sg13g2, unchanged, from synthesis to the routed and extracted layout. `run_flow.py` runs the flow in `build/flow/`, times the routed layout once at each corner with the committed SDC, reports its power with the flow's default switching activity and with the activity of a simulated lock, and prints the figures that sign-off reads.

## Running it

Run the script from the project root:

```
python3 flow/run_flow.py
```

It needs `make`, `yosys` (with its built-in `read_slang`), `openroad`, `iverilog` and `vvp`, the flow scripts at `$FLOW_HOME` and the kit at `$PDK_ROOT`. The flow uses `NUM_CORES` threads, four by default. The work folder is deleted at the start of every run, because the flow's make would otherwise keep stale stages.

While the flow runs, the script prints each stage as it starts and ends, with its wall and CPU time. After the flow it prints the time of every step from the flow's own logs. The flow's log is `build/flow/flow.log`, the simulations are in `build/flow/activity/`, and each corner's timing session is in `build/flow/sta_slow.log` and `build/flow/sta_fast.log`.

The script exits non-zero when a tool, a result, a report or a figure is missing, when the flow fails, or when the netlist simulation departs from the RTL. sign-off stops it after the 40 minutes that the bench allows. It prints these lines at the end:

| Figure | Meaning |
|---|---|
| `route_violations` | violations left by the detailed router, from its metrics |
| `setup_slack_ns` | worst setup slack over the slow and fast corners, 5% derate |
| `hold_slack_ns` | worst hold slack over the slow and fast corners, 5% derate |
| `cell_count` | standard cells of the routed layout without fill, counted in the timing session |
| `area_um2` | their area |
| `code_delay_slow_ns`, `code_delay_fast_ns` | latest DCO code after the falling edge of clk_ref at the clock port, 5% derate |
| `power_default_slow_mw`, `power_default_fast_mw` | power with OpenSTA's default switching activity |
| `power_bench_slow_mw`, `power_bench_fast_mw` | power with the switching activity of a lock at 3.0 GHz |
| `flow_seconds` | wall time of the whole script |

## Timing and power

Each corner is timed in its own OpenROAD session on `6_final.odb` and the flow's extracted `6_final.spef`, with only that corner's Liberty loaded. The extraction has one parasitic corner, so both corners use the same wires. The same session writes two power reports of its own with `report_power -format json`: `power_default_CORNER.json` with the default activity, and `power_bench_CORNER.json` after `read_vcd` has annotated the simulated activity. The script reads the power from these two reports only (doc/notes/flow-power-report.md).

## Switching activity

The activity comes from `benches/logic/power_tb.sv`, a small top that drives the routed netlist (`6_final.v`) with the logic bench's plant (`benches/logic/logic_plant.sv` with `plant_typ.txt`) under Icarus, on the kit's cell models `sg13g2_stdcell.v` and `sg13g2_udp.v`. It repeats the case integer_3g of `logic_tb.sv`: reset, bin 0 written to integer mode with N = 24 (3.0 GHz from 125 MHz), the band search and the lock. The VCD starts 200 reference cycles after the lock flag rises and holds 400 cycles (3.2 us) of tracking in the low gear, with every net and cell pin below `power_tb/dut`, which is the scope given to `read_vcd`. In the run below the lock came at cycle 743 after reset, so the window covers cycles 943 to 1343.

The netlist has no delays. In the simulation its registers and latches switch 10 ps after their clock, through a wrapper around each of the kit's models, so every clock edge arrives first however many cells its branch passes. The plant sees the codes through an inertial delay of 1 ps, because a zero-delay decode glitches within a time step (doc/notes/flow-netlist-code-glitches.md). The same testbench then runs on the RTL with the codes delayed by 11 ps, and the script fails unless both runs give the same codes, decisions and flags at every cycle. Every pin of the layout must take its activity from the VCD, except the pins of antenna diodes, which `6_final.v` leaves out.

Note that the simulation has no glitches, so the figure leaves out glitch power, and that it is the power of a loop that holds lock. A search, a relock or a register write switches more.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the RTL is SystemVerilog |
| `ABC_CLOCK_PERIOD_IN_PS` | 3636 | the faster clock, div_clk |
| `CORNERS` | slow fast | the flow repairs both corners, from `sg13g2_stdcell_slow_1p08V_125C.lib` and `sg13g2_stdcell_fast_1p32V_m40C.lib` |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 35%, 0.50 | the detailed router took 6 minutes in place of 15 at 50% and 0.65, at the cost of a longer clock tree (2.1 ns at slow) |
| `CTS_CLUSTER_SIZE` | 8 | the Liberty fanout limit of 8 also holds on clock nets |
| `CTS_BUF_DISTANCE` | 100 um | |
| `MAKE_TRACKS` | `make_tracks.tcl` | Metal1 to Metal5 on 0.48 um in x and 0.42 um in y, the cells' grid |
| `FASTROUTE_TCL` | `fastroute.tcl` | layer adjustment 0.3, and 0.5 on Metal2 |
| `FILL_CELLS` | fill_1, fill_2 | no decap cells |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `post_cts.tcl` | repair after the tree with the SDC read again and the clocks propagated |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 0.05 ns | |
| `TNS_END_PERCENT`, `SKIP_LAST_GASP` | 100%, 1 | every failing endpoint is repaired, and the last gasp is skipped to save CI time (doc/notes/flow-repair-effort.md) |
| `POST_CTS_TCL`, `PRE_GLOBAL_ROUTE_TCL` | `post_cts.tcl`, `pre_grt.tcl` | give the repairs after the tree and after global routing at most 2,000 and 200 iterations |

## Stage times

The stage times of the flow bench in the clean-clone `.ci/run` of commit 0990bd3 (4 cores, beside the other benches), from the flow's logs:

| Step | Wall | CPU |
|---|---|---|
| synthesis | 24 s | 24 s |
| floorplan | 8 s | 9 s |
| placement | 94 s | 171 s |
| 4_1_cts (tree and repair) | 24 s | 33 s |
| 5_1_grt (pin access, global routing and repair) | 61 s | 192 s |
| 5_2_route (detailed routing) | 351 s | 1,292 s |
| fill, extraction, reports and GDS | 39 s | 50 s |
| all steps of the flow | 602 s | 1,771 s |
| whole script, with the simulations and the timing sessions | 638 s | |

On the RTL of commit 4e42a2b the same script took 2,033 s outside CI, 1,087 s of it in detailed routing and 265 s in the repair after the tree.

## Constraints

`arubang_ctrl.sdc` is the one SDC of the flow and of the final timing. Every delay is counted from the edge at the clock port, because the detector and the retiming flop take ref_clk and div_out ahead of the logic's clock tree.

| Clock | Period | Note |
|---|---|---|
| clk_ref | 8.0 ns (125 MHz) | the logic acts on the falling edge |
| div_clk | 3.636 ns (275 MHz) | div_out, 4.4 GHz at modulus 16 |

Both clocks have 0.1 ns of setup and 0.05 ns of hold uncertainty. Cell and net delays are derated by 5% (0.95 early, 1.05 late).

| Port | Clock edge | Max | Min | Load | Source |
|---|---|---|---|---|---|
| early (in) | clk_ref rise | 0.964 ns | 0 | | decision settling time at slow, detector bench in CI run of commit e859610 (schematic) |
| bin_sel, bin_go, reg_addr, reg_wdata, reg_we (in) | clk_ref rise | 2.0 ns | 0 | | host budget of a quarter period, registered on the falling edge at the boundary |
| reg_rdata, lock, lol, cal_fail, gear_high (out) | clk_ref rise | 2.0 ns | 0 | 10 fF | host budget of a quarter period |
| band (out) | clk_ref fall | 5.0 ns | 0 | 77 fF | the code delay that the model takes at slow, 3.0 ns (doc/notes/logic-code-delay.md), 31 lines of the coarse array |
| range_trim (out) | clk_ref fall | 5.0 ns | 0 | 155 fF | as band, 3 lines, trim2 with a column at each end of the array |
| fine_msb, fine_lsb (out) | clk_ref fall | 5.0 ns | 0 | 60 fF | as band, 67 lines of the fine DAC |
| div_run (out) | clk_ref rise | 0.1 ns | -0.25 ns | 10 fF | retiming flop setup and hold, estimates |
| p (out) | div_clk rise | 0.1 ns | -0.25 ns | 10 fF | retiming flop setup and hold, estimates |
| rst_n (in) | | 8.0 ns bound | no hold | | reaches only the reset synchronizer |

Neither the specification nor the architecture gives the host's timing, so the host ports keep the project's budget of a quarter period on each side of the host (doc/notes/flow-register-port.md).

The DCO codes change on the falling edge, half a period before the next decision, and every nanosecond that they take from that edge is lost from the step before the next decision. The model holds each code step for the code delay of its corner (`CODE_DELAY_S` in `model/logic.py`, 3.0 ns at slow), so the SDC gives the codes 3.0 ns from the edge at the clock port, which the clock tree, the register and the gates that drive the code line share; the output ports carry no buffer (flow/config.mk). The script prints the code delay of each corner (doc/notes/flow-dco-code-budget.md, logic-code-delay.md). The loads are the code lines of doc/dco_floorplan.md on Metal2, each at most its array's width plus 100 um long, with the wiring and switch gates inside the array.

No bench measures the retiming flop's setup or hold, so its figures are estimates from `spice/retime_flop.sp`. Its master latches close five gate delays after the clock edge. The setup time takes no credit for that delay, and the hold time is five gate delays at the slow corner with margin.

The two clocks are asynchronous. The Gray count of `freq_counter` is the only path from div_clk to clk_ref, and it is bounded by one div_clk period into the first synchronizer stage. The settings that go from clk_ref to div_clk (the ratio, the modulator mode and clear, and the counter reset) change only while the divider is held or at the start of a search, and they get the same bound. Hold is not checked across the crossings.

## Results

`python3 flow/run_flow.py` on 4 cores, 35% utilization, on the logic and flow settings of commit e1e06c7; the figures are of the routed layout timed with the flow's extracted wires (`6_final.spef`) (the store gated by tracking, input ports buffered only). The flow bench in the clean-clone `.ci/run` of commit e1e06c7 printed the same figures (route violations, worst slacks, cells, area, code delays and power); its timing logs of each corner were not read.

| Figure | Slow | Fast |
|---|---|---|
| routing violations | 0 | |
| worst setup slack | 0.080 ns | 1.632 ns |
| worst hold slack | 0.207 ns | 0.033 ns |
| DCO codes after the falling edge | 2.820 ns | 1.268 ns |
| power, default activity | 28.83 mW | 45.72 mW |
| power, bench activity | 13.83 mW | 21.60 mW |
| standard cells | 11,051 | |
| standard-cell area | 182,527 um² | |
| script wall time | 712 s on 4 cores | |

The worst setup path at slow is a DCO code output, `range_trim[0]`, whose clock arrives 2.12 ns after the falling edge at the port, against the 2.9 ns that the SDC leaves after its uncertainty. Every falling-edge register carries its own clock inverter, so with the bench activity the clock takes 8.67 mW and the registers 4.84 mW of the 13.83 mW at slow, against an aim of 3 mW. The model holds each code step for 1.2 ns at fast, less than the 1.268 ns that the routed logic takes there (signoff/pending code_delay_fast). The host outputs missed by 0.787 ns while they were launched on the falling edge (doc/notes/flow-host-outputs.md). On the RTL of commit 4e42a2b the same script gave -5.206 ns at slow, 17,626 cells and 16.43 mW with the bench activity.
