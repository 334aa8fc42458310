Design review
=============

The plan was read against the specification before any circuit was drawn, by working concrete cases through it at the worst corner: headroom, range, stability, start-up, the logic's sequences and the CPU time of the longest run. Each fault below was shown with a failing case, and the plan was changed before design. No limit was eased. The last column names the test or run that covers the case, and says so plainly where that test belongs to a later part.

Severity is *high* where the loop would not lock or a binding row would be missed, *medium* where a row would be missed only at some corners or codes, and *low* where a document claimed more than its run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A ring with fixed rppd loads has a stage delay near 0.65 R·C whatever its current, so 31 switched tails give at most 15% of range against the 2:1 needed, and the frequency can even fall with current and turn the loop's sign.
     - high
     - Each stage holds its swing near 300 mV with a clamp, so its delay is C·V/I and the frequency rises with the tail current.
     - dco bench: monotonic_faults over every band and fine steps, f_low_ghz and f_high_ghz at the typical corner. The start of the ring at band 0 at 105 °C and 2.375 V is a later corner run.
   * - 2
     - At N = 24 + 5/48 a count of div_out over 64 cycles is 47 MHz against 55 MHz bands, so the target can land 1.85 bands from the chosen band's centre, a 1.5-unit fine DAC cannot absorb it, and cold start reaches 7.6 to 11.7 µs.
     - high
     - Count at modulus 16 with 64-cycle then 128-cycle windows (15.6 MHz a count), fine DAC of three coarse units, and nudge the band only when the integral code rails.
     - Fine DAC of three units in the dco bench. Logic bench cases cold_19+1/5, cold_24+5/48 and cold_25+3/5 at four count phases each, and sweep_band16 over a whole band. The model bench's cold_lock_us and cold_lock_int_us at every corner.
   * - 3
     - The last cell's mod output is high for 2.66 of 8 ns, so a slipping phase spends 44 cycles early and 54 late, and a 30 MHz fast DCO is driven faster.
     - high
     - The detector samples div_win, set by div_out and cleared by the falling edge of ref_clk, which gives equal early and late windows.
     - detector bench: div_out swept across both windows (decision_errors). Logic bench cases offset_fast and offset_slow, which start 30 MHz off after the search.
   * - 4
     - The search never counts band 0, and a legal target in band 31's upper fine range reads too slow, so cal_fail decided from a count misses a low reference or fails a good one.
     - medium
     - cal_fail only when the integral code rails low at band 0 or high at band 31.
     - Logic bench cases ref_low_20, ref_high_20, inside_band0 and inside_band31, computed from the plant file. The model bench runs the same edge cases on each corner's own tables (edge_case_failures).
   * - 5
     - dsm2 on the falling edge of ref_clk raced the retiming flop on div_out, so a slipping phase could capture a mixed word (0111 against 1000), up to 8 DCO periods a slip.
     - high
     - dsm2 runs on div_out, P changes just after a divider edge, and the retiming flop loads it at the next one.
     - divider bench with the ratio changing every division over 18 to 27 (ratio_errors). The flow bench (``flow/run_flow.py``) times the div_out domain at 275 MHz: at global routing the modulator's error feedback misses by 4.73 ns and the settings into it by 4.50 ns at slow, while the Gray count meets its one-period bound with 3 ns to spare (flow run of the RTL of commit 8b14117, doc/notes/flow-modulator-div-clock.md). No run has reached the routed layout, so this stays listed as review_div_timing.
   * - 6
     - Relock to a bin with another den ran the modulator from stale state, so 25 + 3/5 after the 5/48 sequence gave y = +7 and -7, a kick of up to 17 DCO periods.
     - high
     - Clear the modulator and load the new ratio while div_run holds the divider.
     - dsm2 clears while div_run is low (RTL). Logic bench case relock_sequence (24 + 5/48, 25.6, 19.2, integer 20 and back, modulator output within -1 to +2), and the model bench's relock_us over the same sequence.
   * - 7
     - The modulator's period for 5/48 is 96 cycles (2·den for even den), so 48-cycle means read ±1/48 and the lock window of two periods was one.
     - medium
     - Whole periods are 96 cycles, the settling run measures 192 cycles, and one slip there gives 217 ppm against the 100 ppm limit.
     - modulator bench: period_cycles, the exact mean over whole periods, and window48_error nonzero. settle bench over 192 cycles.
   * - 8
     - With the modulator's error removed, the decisions still move the phase by about ±17 ps (low gear) and ±50 ps (high gear) a cycle, so a settling band of 10% of 600 ps is inside the dither and the settling instant is random.
     - medium
     - Settling is the time from 90% to 50% of a 600 ps step, interpolated between reference edges, while the decisions are still one-signed.
     - Unit tests of the measurement on a synthetic step with dither (tests/test_measure.py), and the cycles bench, which runs the model from the same start and prints settling_error_pct (row model_agreement).
   * - 9
     - With the range centred on the schematic, a drawn ring at 0.8 of its schematic frequency or less tops out near 3.04 GHz.
     - high
     - Span 2.0 to 4.0 GHz on the schematic with floorplan wire loads, and re-centre with range_trim once the ring is drawn.
     - dco bench on the extracted DCO at every corner in the CI run of commit e859610: 1.807 to 3.772 GHz at typ, 1.636 to 3.390 GHz at slow and 2.059 to 4.367 GHz at fast, least overlap 60.9% (rows range_low, range_high, band_overlap), and the drawn DCO alone in ``signoff run signoff/dco.toml`` (lowest f_low 2.056 GHz at fast, highest f_high 3.390 GHz at slow, same CI run). The extracted ring runs at 0.839, 0.834 and 0.833 of its bare schematic at bands 0, 16 and 31 (doc/notes/dco-extracted-ring.md), so range_trim stays at its nominal code. The crossings are not rerun on the extracted DCO (pending crossings).
   * - 10
     - An extracted ring needs about 1/r more current, so at r = 0.45 the total reaches 34 to 38 mW, and the block budgets added up to 25.4 mW.
     - high
     - The schematic budget is 22 mW, which leaves 8 mW for the drawn ring, and the core's wiring is kept short.
     - power bench on the extracted DCO at the typical corner, integer mode at 3.01 GHz (band 18, fine code 560): 14.98 mW against 14.29 mW on the schematic at band 14 (CI run of commit 79305a3), because the slower drawn ring needs four more band units for the same frequency (``signoff sim signoff/arubang.toml power --corner typ``, and the CI run of commit e859610). The specification gives power at the typical corner only.
   * - 11
     - A whole transistor loop of 1.5 µs is about 225,000 steps on about 130 HBTs and 515 MOS devices, 46 to 92 minutes a corner.
     - medium
     - CI uses the settling run and the ten-cycle transistor run, and the whole loop is a make target whose run is recorded with its CPU time.
     - settle and cycles benches in CI, and the recorded whole-loop run under runs/.

Second reading of the plan
--------------------------

A second reading of the plan against the specification found three more cases in the logic's sequences. All three hold for the plan, and each is now a case of the logic bench (``make logic``).

.. list-table::
   :header-rows: 1
   :widths: 26 8 30 26

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - With N = 24 and a 200 MHz reference the target is 4.8 GHz. The search ends at band 31 near 4.1 GHz and never fails on a count. The phase slips about 1.1 ns a cycle, so the decisions average to almost no drive, the integral code stays far from a rail, and lock is asserted with the output about 15% below the target.
     - high
     - Count the chosen band once more after the search, and assert cal_fail and block lock when it misses the target by more than the fine range plus the count error (about 1 µs more cold start).
     - Logic bench case unreachable_200mhz: cal_fail asserted, lock never asserted.
   * - After a cold start in bin 0 (N = 20), bin 1 (N = 25) has no stored codes. bin_go to bin 1 loads band 0 near 2.0 GHz against 3.125 GHz, the loop slips, and nothing starts a search. The same happens after N is rewritten in a bin with codes.
     - high
     - Every bin has a valid flag, set when codes are stored after lock and cleared by reset or a write to its N or mode. bin_go to a bin whose flag is clear runs the band search.
     - Logic bench case bin_first: bin 0 at N = 20 cold-started, bin_go to bin 1 (N = 25) searches and locks, and a rewrite of N in a bin with codes searches again.
   * - In the low gear the proportional step is about 37 LSB. With the integral code drifted to 990, an upward decision asks for 1027, the fine code rails, and loss of lock is asserted on a locked loop before the band nudge, which waits for the integral code itself to rail.
     - medium
     - Nudge the band when the integral code comes within two proportional steps of a rail, and let a railed fine code signal loss of lock only when no further band exists.
     - Logic bench cases drift_down and drift_up: the band is nudged and no loss of lock is flagged.

Third reading, before the logic and the model
---------------------------------------------

The plan for the logic, the model, the corners, the DCO layout and the flow was read once more against the specification, the limits and the results of the first closed loop, by hand calculation. Each case below holds for the plan and was fixed before the logic and the model were built.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - After the search the nearer band can leave the target 45.6 MHz away, 268 fine LSB against a high-gear step of 110. A slipping phase moves the integral code only slowly, so pull-in alone takes about 180 cycles and a cold start about 8.3 µs.
     - high
     - The search keeps the nearer band, and a check count of the chosen band presets the integral code from its residual (COUNT_GAIN fine LSB a count), so the loop starts inside its proportional range.
     - Model bench cold_lock_us and cold_lock_int_us at every corner, with the target swept across a whole band at four count phases. Logic bench cases cold_* and sweep_band16_*.
   * - 13
     - In integer mode the high gear's limit cycle leaves up to about 75 ps at the shift. A low gear of a few ps a cycle needs more than 16 equal decisions to return it, so loss of lock is flagged, the high gear returns, and the gears toggle.
     - high
     - Loss of lock is blanked for 64 cycles after a gear change, integer mode has its own low gear, and lock and relock times count only a lock that is then held.
     - Logic bench case integer_3g (cold start at 3.0 GHz, then 2,000 low-gear cycles with no loss of lock and no gear change). Model bench cold_lock_int_us and jitter_int_ps.
   * - 14
     - Two modulator periods after the shift on transistors take about 3 h of CPU a corner, over the whole bench's limit.
     - medium
     - Whole-loop runs stop 32 cycles after the shift, the frequency error over two periods comes from the settle bench, and ``make whole CORNER=...`` takes a corner.
     - ``make whole CORNER=typ``, ``slow`` and ``fast`` on the extracted DCO (runs/whole.md, from the design of commit ff0050c): lock and gear shift 0.533 µs after the first reference edge at typ and 0.373 µs at slow, each held over the 32 cycles after the shift. At fast the loop locked and shifted gear, but the bench's time-out stopped the run a few cycles before the end of its tail, so that corner stays listed as review_whole_corners until it is repeated.
   * - 15
     - The logic bench has no corners and benches share no results, so its plant must be a committed file, which goes stale once the ring is drawn and re-trimmed. A "just inside band 31" case could then pass on the old plant while the product ends in cal_fail.
     - medium
     - The plant file is written by ``model/plant.py`` from the typical corner's block measurements (``make plant``) and committed with its generator. The logic bench computes its edge cases from it, and the model bench runs the same edge cases with each corner's own tables.
     - Logic bench on ``benches/logic/plant_typ.txt``. Model bench edge_case_failures at every corner.
   * - 16
     - A unary DAC segment of the wrong weight makes an up/down asymmetry only when its boundary lies within the low-gear dither of the lock code, so the fault escapes at most lock codes.
     - medium
     - The model-moving circuit fault is a slip that every code sees: the fine DAC's reference diode at twice its size, which halves the fine step and range.
     - [[fault]] fine_diode_ratio in signoff/arubang.toml, run in every CI run. It patches the schematic and the layout script of dco_fine, rebuilds the extracted netlist and is judged by cold_start_integer (22.4 µs at typ with the fault, against 7.22 µs clean, model bench on the extracted DCO). With the logic fault search_keeps_fast_half, the layout fault coarse_gate_contact (signoff/dco.toml, caught by LVS) and the second circuit fault window_clear_on_rise (the window latch cleared on the rising edge of ref_clk, caught by detector_decisions at every corner: 12, 4 and 12 wrong decisions at typ, slow and fast against 0 clean, ``signoff sim signoff/arubang.toml detector``, schematic), the four faults of the specification exist.

Review after the drawn DCO and the first flow run
-------------------------------------------------

The built design was read again at a design review, with one operating point of every analog netlist at the fast corner, one synthesis of the RTL and the loop model on its test parameters. The table holds every finding with the test or run that covers it. What is still unmet stands in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - At ss, -20 °C and both supplies low the load regulator's amplifier had 0.37 V left across its resistor tail, load_gate stopped at 1.70 V, the load pmos devices left triode and the ring relaxed instead of ringing (schematic and extracted).
     - high
     - A long pmos diode (w=1u l=1.2u) replaces the regulator's 40 kohm load, which compresses the amplifier's output span instead of widening it (doc/notes/dco-slow-cold.md).
     - Rows crossing_range_low and crossing_range_high on the crossing bench (``benches/crossing``, extracted DCO) at every corner, and their _crossings rows at -20 and 105 °C with both supplies low. The dco bench at slow_cold gave 1.227 GHz at search code 0 and 3.524 GHz at code 59 on the redrawn DCO (``signoff sim runs/crossings.toml dco --corner slow_cold``, doc/notes/dco-trim-range.md).
   * - 18
     - The off device of a ring pair saw two Vbe plus half the swing (1.60 V at typ, 1.71 V at fast on the extracted DCO), the follower sinks reached 1.79 V at fast at the lowest code, and the Vce deck probed only the six pair devices.
     - high
     - An npn cascode over each pair device with its base on a node one unit current below VCC, a series rppd in each follower and output sink collector, and a collector drop on xqunit, xqhelp and the bias follower xqpullref (doc/notes/dco-ring-vce.md, dco-sink-headroom.md, bias-npn-vce.md).
     - Rows crossing_vce and crossing_mos with their _crossings rows: the largest Vce of every npn and the largest terminal voltage of every lv MOS in the DCO, divider, output buffer and bias, found from the netlist, at trim 0 and 7 with band 0 and band 31, at every corner and both crossings. The core's largest Vce on the redrawn DCO is 1.571 V (sinks, fast, code 0, hand deck on the extracted core).
   * - 19
     - One range_trim code could not cover 3.2 GHz at the cold slow crossing and 2.4 GHz at the hot fast one, and a second search after a railed first one would cost 4 to 4.7 µs.
     - high
     - The search bisects the code 4·trim + band (60 codes) in six steps of 32, 32, 64, 64, 128 and 128 cycles, the same counted cycles as the five-step search, and splits the result into a trim and a band of 14 to 17. The base of the array grew from 16 to 24 units.
     - Model bench cold_lock_us and cold_lock_int_us at every corner with the new search, and ``make crossing-model`` on the crossing tables (runs/crossings_model.md). Logic bench cases inside_code0, beyond_code0 and beyond_code59. ``tests/test_model_logic.py`` runs the RTL search against the model on 40 listed and 200 seeded searches (``tests/model/band_search_tb.sv``).
   * - 20
     - A bin relocked after another bin's search changed the trim would come back four band units off per trim step, beyond the fine range.
     - high
     - Every bin stores its trim with its band and integral codes, a relock loads all three, and a write to a bin's trim clears its valid flag.
     - Logic bench case bin_trims: bins calibrated at trims 0 and 3, a relock back to the first bin at its own trim in 60 cycles, and a trim write that forces a new search.
   * - 21
     - The loop filter's whole chain (integral step, nudge, proportional step, saturation, decode) ran after the decision, about 9.4 ns at slow even from registers, against the 3 ns that early leaves before the falling edge. Two precomputed outcomes alone do not close it.
     - high
     - The band nudge is decided from the registered integral code with its threshold widened by one Ki step, and the new band and re-centred integral are registered together. The proportional step acts on the re-centred registered integral, so the Ki step reaches the code one cycle later, and the proportional path keeps its delay. The outcomes are precomputed in their own kept module, and early, capture and shift only select.
     - Flow bench outside CI (``python3 flow/run_flow.py``, 4 cores): every path from early meets timing in the routed layout at slow (fine code +0.48 ns) and fast, and the restructure is checked bit for bit against the old RTL by a Yosys equivalence proof and against the model by ``tests/test_model_logic.py`` (case ``logic_filter_nudge``). The host outputs, which missed behind the clock tree's 2.1 ns, are launched on the rising edge, and setup is met at both corners (doc/notes/flow-host-outputs.md).
   * - 22
     - The lock-time rule read noise and the end of the record: with a 600-cycle window the same cold start gave 6.8 to 14.6 us over five seeds and 76.8 us on a longer record, and a window centred on itself accepted a linear drift of any size.
     - high
     - Convergence is judged on the noiseless run over a window of whole modulator periods (at least 4,000 cycles after 1,200 held cycles) with a stationarity test, and detection and holding on three seeds, each held 5,200 cycles past its flag. The lock time is the later.
     - Controls in ``tests/test_lock_rule.py`` on the model's test parameters: the integral moved by 60 codes at the shift reads 6.960 µs and the low-gear Ki of 8 with a 30-code offset 9.608 µs, both late against 6.296 µs with the default gears, and an integral frozen at the shift under a frequency ramp reads as not settled. The lock rows at three corners with each case's convergence, flags and band half-width are in doc/notes/attempts-relock_cold_start.md (model), and the CI run's model bench gives the rows.
   * - 23
     - The speed bins carried their own gears, 352 of bin_regs' 873 flip-flops and about 2,000 of its cells, where the plan puts one set of gears per mode.
     - medium
     - One set of gears for each mode at global addresses. The bins hold N, the mode, the stored codes and the valid flag.
     - ``make synth-timing`` (Yosys on the slow cells): bin_regs from 3,755 to 1,864 cells with the hierarchy kept and from 873 to 645 flip-flops, with 41 clock gates (doc/notes/logic-register-block.md, logic-area.md). Logic bench, group host: a gear write to one mode leaves a bin of the other mode unchanged.
   * - 24
     - The band search's target was twelve 22-bit multiply-compares in one cycle (-4.56 ns), the modulator's error loop was timed at 275 MHz (-4.73 ns), and a host write had 2 ns for decode, 16-bit compares and an enable fanout to eight bins.
     - high
     - The target comes from q = floor(16·num/den), computed serially at the start of the search, and both windows' targets are rounding shifts of q. The count, the measured count and the residual are registered. The modulator's error is 16 bits with its offsets precomputed, and its loop is bounded by the shortest fractional division (6.8 ns) in the SDC, which rests on a logic-bench check that the errors stay cleared in every search. The host port is registered on the falling edge, and the read comes from a register.
     - ``tests/test_search_target.py``: 2,200,430 targets against exact rounding and 30,868 ratios through the RTL against the model. Logic bench groups search_nearer (the old RTL chose the farther band at all four count phases) and search_clear (102 searches, no modulator error left in any). Flow bench: setup slack of the search, the modulator and the port paths met at slow and fast (doc/notes/logic-search-target.md, logic-modulator-multicycle.md).
   * - 25
     - A Kp of 171 or more makes a band nudge land beyond the opposite threshold, so the band changes every cycle, and bin_regs accepted Kp up to 1023. A bin_go held through reset counted as a press on release and skipped the settle wait.
     - medium
     - A gear pair is taken only if 4·Kp + 3·ceil(Ki/64) <= 681, checked for Kp against its Ki and for Ki against its Kp, and a press needs bin_go low first.
     - Logic bench, group host: a refused Kp and a refused Ki against their partners, and bin_go held high through reset (the search starts at cycle 34 after the settle wait, where the old logic started it at cycle 3). The model's Gears refuses the same values (tests/test_model_logic.py).
   * - 26
     - The dco bench's monotonic check compared codes 15 and 16 LSB apart (0.09% of 3 GHz) from two periods with about ±0.1% of start-up ripple, so it could pass a dead binary cell and flag a good one.
     - medium
     - Every fine MSB line and binary bit is checked by its DC weight into tail on the drawn fine DAC alone, at the two ends of the tail voltage, and frequency is read only where a row needs it, over 20 periods.
     - dac bench (``benches/dac.sp``, row fine_dac_weights): 0 faulty lines at every corner, worst weight error 0.095 LSB, extracted fine DAC. A copy with lsb3 drawn and netlisted at 7 units (``tests/cases/fine_binary_weight.patch``, applied by hand) printed ``dac_faults = 1`` with lsb3 at 7.08 LSB (doc/notes/dco-fine-dac-check.md).
   * - 27
     - The divider bench drove cell 1 with an ideal 300 mV pulse with 30 ps edges, while the DCO gives 0.26 to 0.30 V per side of near-sinusoidal ckv through its followers.
     - medium
     - Cell 1 is driven through a copy of the DCO's output followers and sinks, fed with sines at the extracted ring's measured swing and common mode at each corner.
     - divider bench (rows divider_ratio and divider_top): 0 wrong divisions at every corner in the clean-clone ``.ci/run`` of commit af68f8f, schematic divider (doc/notes/divider-dco-drive.md). The rows divider_ratio_crossing and divider_top_crossing run the same bench at -20 and 105 °C with both supplies low at every corner, driven at the swing that the extracted DCO gives there.
   * - 28
     - The bias amplifier's second stage carries 97.6% of its tail on one side at the fast corner, so its loop gain falls to about 5 and the unit currents follow the supply.
     - medium
     - Not fixed. A pmos half-tail source balanced the stage at every corner (45.5 to 52.6%) but broke the operating point of the buffer bench, and four other forms failed on stability, start-up or device limits (doc/notes/bias-second-stage-split.md).
     - Bias bench figures stage2_split_pct and unit_supply_pct_per_v at every corner (98.1% and 2.93 %/V at fast, -20 °C, schematic), printed and listed in ``signoff/pending`` (bias_split).
   * - 29
     - The plan's CI budget could not hold: the model decks, the dco bench and the buffer bench alone took most of 460 core-minutes, and a new lock rule adds runs.
     - high
     - Every bench run prints its CPU, the benches were cut with the same rows, corners, samples and faults, and CI prints the CPU of each bench.
     - CPU report of the clean-clone ``.ci/run`` of commit af68f8f: 134.9 core-minutes without the flow bench, 55 minutes of wall time with it (doc/notes/attempts-ci-time.md, signoff/pending ci_time).
   * - 30
     - The folded term rho_e²·σ²(ΔN)/f_ref was computed but left out of the jitter figures, and with the first drawn fine DAC (rho_e 0.44) it alone would take jitter_fractional over 36 ps.
     - high
     - The term is added in quadrature to the fractional jitter (doc/notes/noise-folded-term.md). The fine DAC steers each cell between two thick-oxide switches driven by the code and its inverse, so its mid node hardly moves at a code edge and the up and down steps settle alike (doc/notes/dco-fine-step-asymmetry.md).
     - Model bench figures jitter_frac_ps (with the term), jitter_frac_time_ps, folded_ps and rho_e at every corner. rho_e on the redrawn DAC is 0.051 at typ, -0.060 at slow and 0.071 at fast, and jitter_frac_ps 23.6, 17.9 and 21.7 ps with the term (model bench, extracted DCO, clean-clone ``.ci/run`` of commit e90955a).
   * - 31
     - A bin left mid-search or after cal_fail read valid with the old bin's codes; relocking from them held a false lock.
     - high
     - Store codes only while tracking its own lock.
     - Logic bench group leave, fault bin_store_untracked.
   * - 32
     - The datasheet and README named runs other than the table's, an unrouted earlier logic's power and area, and whole-loop locks of a since-redrawn design.
     - low
     - Figures name their run; sections not rerun say so.
     - Read against signoff/pending.
