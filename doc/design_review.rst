Design review
=============

The plan was read against the specification before any circuit was drawn, by working concrete cases through it at the worst corner: headroom, range, stability, start-up, the logic's sequences and the CPU time of the longest run. Each fault below was shown with a failing case, and the plan was changed before design. No limit was eased. The last column names the test or run that covers the case, and says so plainly where that test belongs to a later part.

Severity is *high* where the loop would not lock or a binding row would be missed, and *medium* where a row would be missed only at some corners or codes.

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
     - Fine DAC of three units in the dco bench. The band search and the cold-start cases at N = 19.2, 24 + 5/48 and 25.6 belong to the band search and the model, a later part (pending).
   * - 3
     - The last cell's mod output is high for 2.66 of 8 ns, so a slipping phase spends 44 cycles early and 54 late, and a 30 MHz fast DCO is driven faster.
     - high
     - The detector samples div_win, set by div_out and cleared by the falling edge of ref_clk, which gives equal early and late windows.
     - detector bench: div_out swept across both windows (decision_errors). Runs that start 30 MHz off after the search belong to the model and logic bench, a later part (pending).
   * - 4
     - The search never counts band 0, and a legal target in band 31's upper fine range reads too slow, so cal_fail decided from a count misses a low reference or fails a good one.
     - medium
     - cal_fail only when the integral code rails low at band 0 or high at band 31.
     - Logic-bench cases with the reference 20% low and high, and targets just inside bands 0 and 31, a later part (pending).
   * - 5
     - dsm2 on the falling edge of ref_clk raced the retiming flop on div_out, so a slipping phase could capture a mixed word (0111 against 1000), up to 8 DCO periods a slip.
     - high
     - dsm2 runs on div_out, P changes just after a divider edge, and the retiming flop loads it at the next one.
     - divider bench with the ratio changing every division over 18 to 27 (ratio_errors). Timing of the div_out domain at 275 MHz in the flow is a later part (pending).
   * - 6
     - Relock to a bin with another den ran the modulator from stale state, so 25 + 3/5 after the 5/48 sequence gave y = +7 and -7, a kick of up to 17 DCO periods.
     - high
     - Clear the modulator and load the new ratio while div_run holds the divider.
     - dsm2 clears while div_run is low (RTL). The relock sequence case belongs to the logic bench, a later part (pending).
   * - 7
     - The modulator's period for 5/48 is 96 cycles (2·den for even den), so 48-cycle means read ±1/48 and the lock window of two periods was one.
     - medium
     - Whole periods are 96 cycles, the settling run measures 192 cycles, and one slip there gives 217 ppm against the 100 ppm limit.
     - modulator bench: period_cycles, the exact mean over whole periods, and window48_error nonzero. settle bench over 192 cycles.
   * - 8
     - With the modulator's error removed, the decisions still move the phase by about ±17 ps (low gear) and ±50 ps (high gear) a cycle, so a settling band of 10% of 600 ps is inside the dither and the settling instant is random.
     - medium
     - Settling is the time from 90% to 50% of a 600 ps step, interpolated between reference edges, while the decisions are still one-signed.
     - Unit tests of the measurement on a synthetic step with dither (tests/test_measure.py), and the cycles bench. The comparison with the model is pending until the model exists.
   * - 9
     - With the range centred on the schematic, a drawn ring at 0.8 of its schematic frequency or less tops out near 3.04 GHz.
     - high
     - Span 2.0 to 4.0 GHz on the schematic with floorplan wire loads, and re-centre with range_trim once the ring is drawn.
     - dco bench on the schematic with wire loads from doc/dco_floorplan.md. The extracted ring and its ratio to the schematic belong to the layout, a later part (pending).
   * - 10
     - An extracted ring needs about 1/r more current, so at r = 0.45 the total reaches 34 to 38 mW, and the block budgets added up to 25.4 mW.
     - high
     - The schematic budget is 22 mW, which leaves 8 mW for the drawn ring, and the core's wiring is kept short.
     - power bench on the schematic at the typical corner. The extracted DCO belongs to the layout, a later part (pending).
   * - 11
     - A whole transistor loop of 1.5 µs is about 225,000 steps on about 130 HBTs and 515 MOS devices, 46 to 92 minutes a corner.
     - medium
     - CI uses the settling run and the ten-cycle transistor run, and the whole loop is a make target whose run is recorded with its CPU time.
     - settle and cycles benches in CI, and the recorded whole-loop run under runs/.

Second reading of the plan
--------------------------

A second reading of the plan against the specification found three more cases in the logic's sequences. All three hold for the plan. Their parts are not built yet, so each rule is written into the logic's description (doc/logic.rst, rules for the parts still to build) and each case stands on the pending list until its logic-bench case exists.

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
     - Logic-bench case with the 200 MHz reference, not built yet (pending: review_unreachable).
   * - After a cold start in bin 0 (N = 20), bin 1 (N = 25) has no stored codes. bin_go to bin 1 loads band 0 near 2.0 GHz against 3.125 GHz, the loop slips, and nothing starts a search. The same happens after N is rewritten in a bin with codes.
     - high
     - Every bin has a valid flag, set when codes are stored after lock and cleared by reset or a write to its N or mode. bin_go to a bin whose flag is clear runs the band search.
     - Logic-bench case with two bins, not built yet (pending: review_first_bin).
   * - In the low gear the proportional step is about 37 LSB. With the integral code drifted to 990, an upward decision asks for 1027, the fine code rails, and loss of lock is asserted on a locked loop before the band nudge, which waits for the integral code itself to rail.
     - medium
     - Nudge the band when the integral code comes within two proportional steps of a rail, and let a railed fine code signal loss of lock only when no further band exists.
     - Logic-bench drift case, not built yet (pending: review_drift_lol). The present lock_detect flags loss of lock on a railed integral code, and has no nudge to wait for.
