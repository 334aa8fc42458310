Control logic
=============

The logic is synthesisable SystemVerilog under ``rtl/``, one module a file. It runs on the falling edge of the reference clock, half a period after the detector's decision. The modulator and the frequency counter run on ``div_out``, and the count reaches the reference domain in Gray code through two flip-flops. In the co-simulated benches the logic is compiled by Icarus and joined to ngspice through ``d_cosim`` with the wrapper ``benches/cosim/ctrl_cosim.sv``. Its own self-checking bench closes the loop around a behavioural plant in Icarus.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - arubang_ctrl
     - Top, reset synchronizer, global registers and status
   * - startup_seq
     - Settle wait, search, hold, release and tracking, bin_go, cal_fail, range_trim
   * - band_search
     - Six-step binary search of the code 4·trim + band at modulus 16, choice of the nearest counted code, its split into trim and band, check count, recount at an end code and integral preset
   * - freq_counter
     - Counter of ``div_out`` edges in Gray code, synchronized into the reference domain
   * - loop_filter
     - Proportional-integral filter with two gears, band nudge near a rail, fine code saturated to 0 to 1023
   * - dsm2
     - Second-order error-feedback modulator modulo den, outputs -1 to +2, cleared while ``div_run`` is low
   * - lock_detect
     - Lock, loss of lock, blank after the gear shift, integral centred on the mean fine code at the shift
   * - decision_select
     - Select by ``early`` between the next state for an early and for a late decision, kept as its own hierarchy in synthesis
   * - bin_regs
     - Register port boundary, eight speed bins with their settings, stored trim, band and integral codes and valid flags, one gear set for each mode, and the running copy of one bin and its gears
   * - clock_gate
     - Integrated clock gate of a bin, gear or running word, the kit's ``sg13g2_lgcp_1`` in synthesis and a latch model in simulation

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - clk_ref
     - in
     - 1
     - 125 MHz reference
   * - rst_n
     - in
     - 1
     - Asynchronous reset, released on the second falling edge of clk_ref
   * - early
     - in
     - 1
     - Detector decision, 1 when the divider edge came first
   * - div_clk
     - in
     - 1
     - ``div_out``, for dsm2 and freq_counter
   * - bin_sel, bin_go
     - in
     - 3, 1
     - Speed bin and its start strobe, registered on the falling edge of clk_ref and taken on the rising edge of bin_go
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - in, in, in, out
     - 6, 16, 1, 16
     - Register port, registered on the falling edge of clk_ref, with reg_rdata launched on the rising edge
   * - band, range_trim
     - out
     - 31, 3
     - Thermometer band code, and the binary base-current trim that the sequencer drives (reset value, then the trim of the search code, of the chosen code or of the stored codes)
   * - fine_msb, fine_lsb
     - out
     - 63, 4
     - Fine DAC code (``fine_msb`` is the thermometer of code bits 9 to 4)
   * - p, div_run
     - out
     - 4, 1
     - Divider program word (modulus 16 + p) and divider run
   * - lock, lol, cal_fail, gear_high
     - out
     - 1 each
     - Lock, loss of lock, calibration failed, high gear, launched on the rising edge, one rising edge after the state inside the logic

Registers
---------

The host drives the register port, ``bin_sel`` and ``bin_go`` from the rising edge of clk_ref, and the logic registers them at the falling edge that follows. The latencies below count from the rising edge at which you drive a port.

.. list-table::
   :header-rows: 1

   * - Operation
     - Latency
   * - Write (reg_we with reg_addr and reg_wdata)
     - The register changes at the second falling edge, 1.5 cycles later
   * - Read (reg_addr to reg_rdata)
     - reg_rdata holds the data from the third rising edge on, so you sample it at the third rising edge
   * - bin_go
     - The sequencer takes the press at the second falling edge, one cycle later than an unregistered port would

A read that you drive at the rising edge after a write already returns the new value, and ``reg_rdata`` changes only at rising edges. The read data and the status ports are launched on the rising edge, because the host samples them on its rising edge, and a falling-edge register would leave the clock tree's latency (about 2 ns at slow) inside the host's half period (doc/notes/flow-host-outputs.md).

The eight speed bins sit behind a bin pointer. Addresses 0x01 to 0x08 show the bin that ``bin_ptr`` selects. The gears are not part of a bin. There is one gear set for fractional mode at 0x18 to 0x1b and one for integer mode at 0x1c to 0x1f, and a bin runs on the set of its own mode. A write to a bin or to a gear set never reaches the running loop directly. The loop runs on a copy of one bin and of its mode's gears, which is taken on ``bin_go`` and, after reset, at the end of the settle wait. You can therefore program bin 0 with writes driven from the second to the 31st rising edge of clk_ref after the reset is released. A write driven at the first rising edge is lost in the reset synchronizer.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Description
   * - 0x00
     - bin_ptr
     - read, write
     - 0
     - Bin shown at 0x01 to 0x08, 0 to 7
   * - 0x01
     - n_int
     - read, write
     - 24
     - Integer part of N
   * - 0x02
     - num
     - read, write
     - 5
     - Numerator of the fraction
   * - 0x03
     - den
     - read, write
     - 48
     - Denominator of the fraction
   * - 0x04
     - mode
     - read, write
     - 1
     - 1 for fractional mode, 0 for integer mode
   * - 0x05, 0x06
     - band, integral
     - read
     - 16, 512
     - Stored band and integral codes of the bin
   * - 0x07
     - valid
     - read
     - 0
     - Set when the bin's codes are stored after lock
   * - 0x08
     - trim
     - read, write
     - 2
     - Stored trim of the bin, 0 to 7. A write clears the bin's valid flag
   * - 0x10
     - status
     - read, a write clears bit 5
     - 
     - See the next table
   * - 0x11 to 0x14
     - integral, fine, band, trim codes
     - read
     - 
     - Present codes of the loop, with the trim on ``range_trim``
   * - 0x18, 0x19
     - kp_high, ki_high
     - read, write
     - 110, 96
     - High gear of fractional mode, Kp in fine LSBs and Ki in 1/64 LSB a cycle
   * - 0x1a, 0x1b
     - kp_low, ki_low
     - read, write
     - 37, 64
     - Low gear of fractional mode
   * - 0x1c, 0x1d
     - kp_high, ki_high
     - read, write
     - 110, 96
     - High gear of integer mode
   * - 0x1e, 0x1f
     - kp_low, ki_low
     - read, write
     - 13, 40
     - Low gear of integer mode

Every bin resets to the values above, which are the parameters ``RESET_N_INT``, ``RESET_NUM``, ``RESET_DEN``, ``RESET_FRAC``, ``RESET_TRIM``, ``RESET_BAND`` and ``RESET_INTEGRAL``. The fractional set resets to ``KP_HIGH``, ``KI_HIGH``, ``KP_LOW`` and ``KI_LOW``, and the integer set to ``KP_HIGH``, ``KI_HIGH``, ``KP_LOW_INT`` and ``KI_LOW_INT``.

.. list-table::
   :header-rows: 1

   * - Status bits
     - Meaning
   * - 0
     - div_run
   * - 1
     - gear_high
   * - 2
     - cal_fail
   * - 3
     - lol
   * - 4
     - lock
   * - 5
     - A write was refused since the last write to status
   * - 6
     - The running bin is valid
   * - 10 to 8
     - Running bin
   * - 14 to 12
     - Sequencer state: 0 settle, 1 search, 2 hold, 3 release, 4 track, 5 fail

A write that would leave a bin or a gear out of range is refused. The register keeps its old value and status bit 5 is set. Each field is checked against the other fields of the same bin or gear:

* ``n_int`` must lie within 17 to 29 in fractional mode and 16 to 31 in integer mode, because the divider reaches 16 to 31 and P = n_int + y with y from -1 to +2.
* In fractional mode, ``den`` must not be 0 and ``num`` must be below ``den``. Writing ``mode`` to 1 is refused unless the bin already meets these rules.
* A gear must satisfy 4·Kp + 3·ceil(Ki/64) ≤ 1022 - ``COARSE_UNIT`` (681). A Kp write is checked against the Ki of the same gear in the same set, and a Ki write against its Kp. With Ki = 96 the largest Kp is 168. A band nudge moves the integral code by one coarse unit and at most one Ki step, and this rule keeps it short of the opposite nudge threshold (see Loop filter). A larger Kp could nudge the band back on the next cycle.
* A value above the field's range is refused (``bin_ptr``, ``ki`` above 4095, ``mode``, ``trim``), and so is a write to a read-only or unused address. Address 0x0c, which held a global trim before the trim moved into the bins, is unused.

Because of these rules the order of writes matters. To reprogram a bin freely, write ``mode`` to 0 first, then ``n_int``, ``num`` and ``den``, and ``mode`` to 1 last. To raise Kp beyond what the stored Ki allows, lower Ki first.

Speed bins
----------

Each bin holds N, the mode, a stored trim, band and integral code, and a valid flag. While the running bin tracks and holds its own lock, it stores the present trim, band and integral codes at every falling edge from the first after lock rises, and sets its flag. The store is gated by tracking, because the lock flag still reads high in the cycle after the edge that takes ``bin_go``, when the running bin already names the new one. A bin left before its own search locks, or whose search ends in cal_fail, therefore keeps its flag clear, and the next ``bin_go`` to it runs the search. The flag is cleared by reset and by a write to the bin's ``n_int``, ``num``, ``den``, ``mode`` or ``trim``. Such a write to the running bin also stops the storing until the next ``bin_go``, so codes found for the old settings are never marked valid for the new ones.

The trim must be stored with the band, because one trim step moves the DCO by four band units, beyond the fine range of three. A trim that you write is held and read back, and the next ``bin_go`` to that bin runs the search, which stores the trim it finds.

``bin_go`` makes ``bin_sel`` the running bin and its mode's gear set the running gears. If its flag is set, the logic relocks from the stored codes. If not, it runs the band search. A reset clears every flag, so the first visit to each bin after reset runs the search. A press is a rising edge of ``bin_go``, and after reset ``bin_go`` must have been low once. If you hold it high through reset, the cold start runs as usual, and nothing else starts until you drop and raise it again.

The words of a bin (``n_int``, ``num``, ``den``, the trim and the stored codes), the gear words and the running copy are clocked through integrated clock gates, so a word sees a clock edge only when it is written, stores its codes or is loaded. The trim takes a host write or the running trim, and a write at the edge of a store wins. The gates take the inverted reference, so their enables have a whole period from the falling edge, and the gate of ``n_int``, ``num`` or ``den`` opens only on a write to that address in the pointed bin that passes its check.

Sequences
---------

Every sequence ends in tracking in the high gear. The counts below are reference cycles, taken at the falling edge of the reference.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - Divider
     - Codes
   * - Reset synchronizer
     - 2
     - held
     - trim ``RESET_TRIM``, band 16, fine 512
   * - Settle wait (cold start only)
     - 32
     - held
     - trim ``RESET_TRIM``, band 16, fine 512
   * - Search, six steps
     - 4 + 32 + 2 twice, 4 + 64 + 2 twice, 4 + 128 + 2 twice (484 in all)
     - modulus 16, modulator cleared
     - trim and band of the code under test, fine 512
   * - Check count
     - 4 + 128 + 2
     - modulus 16, modulator cleared
     - trim and band of the chosen code, fine 512
   * - Hold
     - 16
     - held, ratio of the running bin loaded, modulator cleared
     - chosen or stored trim and band, integral and fine code at the preset
   * - Release
     - 1
     - released at the next rising edge of the reference
     - held
   * - Track
     - until lock, then on
     - running
     - loop filter

A cold start therefore reaches tracking 669 cycles (5.35 us) after the reset is released, 6 cycles later than a search of five steps, and a relock from stored codes reaches it 18 cycles after ``bin_go``, one of them in the boundary register. A ``bin_go`` to a bin without stored codes runs the search, check, hold and release without the settle wait, and reaches tracking 637 cycles after the rising edge at which you raise ``bin_go``. It switches the divider to modulus 16 while it runs, so one division may be garbled, and the first wait of the search absorbs it.

With the parameter ``RESET_RUNNING`` set, the logic leaves reset in tracking in the high gear, with the divider running, the reset trim, band and integral codes loaded and bin 0 valid. The co-simulated benches start this way.

Band search
~~~~~~~~~~~

The search works on one code c = 4·trim + band from 0 to 59. A trim step switches four band units on the same tail, so the DCO frequency rises with c over the whole range, and one search covers every trim. A code splits into

   trim = min(7, max(0, floor((c - 14)/4))), band = c - 4·trim,

so codes 14 to 45 land on bands 14 to 17 near the middle of the band range, codes below 14 keep trim 0 and codes above 45 keep trim 7. The choice of a band near the middle leaves the band nudge room on both sides.

The search bisects a 6-bit code in six steps from bit 5 down. Step k probes p = ``sar | (32 >> k)`` and applies min(p, 59), split as above, with the fine code at 512. It waits 4 cycles and counts ``div_out`` edges over its window of W cycles (32 in steps 0 and 1, 64 in steps 2 and 3, 128 in steps 4 and 5). The six windows count the same 448 cycles as five windows of 64, 64, 64, 128 and 128, so the search is one step's wait and latency (6 cycles) longer. One count of a 32-cycle window is 62.5 MHz of DCO frequency, against probes 32 and 16 codes apart in the first two steps. The loop filter applies the band, and the sequencer the trim, one cycle after the step starts, and both snapshots of the count pass the same two-flop synchronizer, so the count covers W cycles that start one cycle after the band is applied. The count is registered after its Gray decode, and the difference of the two snapshots is registered before it is judged, so a step ends 2 cycles after its window. The target of a window is

   T(W) = (W/16)·n_int + round((W/16)·num/den), ties rounded up (fractional mode), or (W/16)·n_int (integer mode).

The serial divider computes q = floor(16·num/den) once, in the first 5 cycles of the search, and the three targets follow from it by a rounding shift: round(2·num/den) = floor((q + 4)/8), round(4·num/den) = floor((q + 2)/4) and round(8·num/den) = floor((q + 1)/2), with ties up as above. ``tests/test_search_target.py`` compares these with exact rounding and runs the RTL's targets against the model's.

A count below T(W) means the DCO is slow, so sar takes the probe p, which can exceed 59. A probe above 59 is counted at code 59. Every counted code's distance ``|count - T(W)|`` is kept on the scale of the 128-cycle windows, so the distance of a 32-cycle count is taken four times and that of a 64-cycle count twice, and the chosen code is the counted code with the least such distance (a tie goes to the later count). Without the scaling a code counted over a short window looks nearer than it is, and the logic bench case search_nearer shows the farther code that the raw distances kept. Code 0 is never counted, so a search that drops every bit chooses code 0 and leaves it to the check count. The chosen code is split into its trim and band, and from here on the trim is held and the logic works in band space.

``model/logic.py`` repeats the search with the same integer arithmetic (``BandSearch``, ``split_code`` and ``target_count``). ``tests/test_model_logic.py`` runs the RTL's ``band_search`` in the harness ``tests/model/band_search_tb.sv`` on the searches of ``tests/cases/logic_search.txt`` and on 200 seeded random ones, and compares every step's code, trim, band, window, target and count, the chosen code with its split, the recount code and the preset with the model's. The case file reaches code 0 and code 59, probes above 59 and every window.

The check count measures the chosen code once more over 128 cycles at fine code 512. Its residual r = T(128) - count gives the integral preset 512 + 92·r (``COUNT_GAIN``, fine LSBs a count), clamped to 1 to 1022. In band 0 the sequencer raises a preset below Kp_high + 1 to Kp_high + 1, and in band 31 it lowers a preset above 1022 - Kp_high to 1022 - Kp_high, with the running high gear's Kp. After a search band 0 occurs only at code 0 (trim 0) and band 31 only at code 59 (trim 7). From a preset nearer the rail, the first decisions toward the rail saturate the proportional step at the end code, and the integral rails while the loop pulls in, although the target lies in the band. In the other bands such a preset is moved by the band nudge on the first tracking cycle.

``COUNT_GAIN`` fits a 125 MHz reference and the middle bands at typ. In band 0 at the fast corner one count is only about 67 LSB, so a preset below -92 or above 1023 + 92 does not by itself show that the target is out of reach. In that case the band is counted again over 128 cycles with the fine code at the end on the target's side (1 when the DCO was fast, 1022 when it was slow). If that recount still misses the target by more than one count, the target lies beyond the fine range plus the count error, so ``cal_fail`` is asserted and the sequencer stops in its fail state with the divider held and lock never asserted, until ``bin_go`` or reset. Otherwise the preset is the end code moved toward mid-scale by round(511·r'/s), where r' is the recount's residual and s is the difference between the check count and the recount, which is the band's own gain over 511 codes. The serial divider loads r' and s in a cycle of its own and takes one quotient bit a cycle, 11 cycles in all. The recount and the division add 145 cycles, and only a start whose check misses takes them. With a reference far above 125 MHz one count is worth far more than 92 LSB, so a preset inside the range can still leave the loop a long pull-in from its code (doc/notes/logic-trim-top-code-preset.md).

Relock
~~~~~~

On ``bin_go`` to a bin with stored codes the divider is held, the ratio of the bin and the gears of its mode are copied, the modulator is cleared, the stored trim, band and integral codes are loaded, and after 16 cycles for the DAC and the ring the divider is released. The loop acquires in the high gear.

The stored codes already hold the right frequency, and the error left is the phase of the first division, set by the divider's release error (up to 8 DCO cycles, 1.22 at typ and 0.51 at fast in the model bench). After such a release the integral takes no step, the proportional step is doubled and the lock count is held at zero during a capture, so the proportional path removes that phase at about 95 ps a cycle at typ without winding up the integral. In the first 16 tracking cycles the capture ends only at a change of decision that follows at least 4 equal decisions, because the first decision can come before the first divider edge, and a phase error near half a period flips the next few decisions with the wrap and the modulator's dither. After those 16 cycles any change of decision ends it, and a capture with no change ends after 128 cycles. With the single step the slow corner slewed about 33 ps a cycle, so half a period took about 120 cycles, and the earlier limit of 64 cycles released the integral while the phase was still being removed.

After a stored-code relock the integral stays at the stored integral code up to the gear shift, and the high gear steps only its proportional path after the capture. At the first shift the integral is loaded with the stored integral code instead of the mean fine code, as long as the band is still the stored one. The mean code of the high gear sits 6 to 25 LSB (extracted DCO, model) below the code that the low gear needs, because the fine DAC settles unequally on up and down steps (rho_e), each turn of the decision gains phase in proportion to the step, and the high gear turns with three times the step of the low gear. With its integral free, the high gear walked toward its own code after the capture, the shift then stepped the integral back up by up to 11 codes, and the phase left by the walk took the low gear up to 90 cycles after the lock flag to settle into its limit cycle.

A shift after a loss of lock loads the mean fine code, as after a search. Stored codes that no longer fit the ring (80 LSB low in the model) are then corrected by the high gear after the first loss of lock. When every shift loaded them, the loop lost lock again after every shift.

Loop filter
-----------

The filter holds the band code, the integral I (16 bits, 6 of them fractional, so Ki is in 1/64 LSB) and the fine code. Every tracking cycle it works out their next values from its own registers and the decision, and all three are registered together at the falling edge.

The band nudge is decided first, from the registered integral code c = I >> 6 before this cycle's integral step. Its threshold T = 2·Kp + ceil(Ki/64) is two proportional steps widened by one integral step, because the step that follows can move the code by up to ceil(Ki/64). A nudge re-centres the integral by one coarse unit (``COARSE_UNIT``, 341 LSB, which must match the band step of the DCO). The trim does not change while the loop tracks, so a nudge moves the band alone, and band 0 and band 31 are the ends at the trim in use.

.. list-table::
   :header-rows: 1

   * - Condition
     - Band
     - Re-centred integral J
   * - c at most T and band above 0
     - band - 1
     - I + 341·64, saturated to 65535
   * - c at least 1023 - T and band below 31, and no nudge down
     - band + 1
     - I - 341·64, saturated to 0
   * - Otherwise
     - unchanged
     - I

The decision then steps both paths from J. On an early decision the integral becomes J - Ki and the fine code (J >> 6) - Kp, and on a late one J + Ki and (J >> 6) + Kp. The integral is saturated to 0 to 65535 and the fine code to 0 to 1023. The proportional step thus acts on the integral before this cycle's step, and each integral step reaches the fine code one cycle later. This extra cycle of delay is in the integral path only. The proportional path answers every decision at the next falling edge, because a cycle of delay there would raise the bang-bang limit cycle.

During the capture after a stored-code relock the integral takes no step and the proportional step is 2·Kp. From the end of the capture to the first shift the integral still takes no step (``hold_integral``), and the proportional step is Kp. The threshold still uses the gear's own Kp and Ki. The gear is high while lock is low and low while lock is high. A load sets the band, the integral code with a zero fraction and the fine code. At the gear shift the integral takes the shift value, and the band and fine code are stepped as usual.

The decision settles about 1 ns after the rising edge, which leaves it about 3 ns to the falling edge. Only a selection is therefore done after it. The capture and the gear shift depend on the decision too (the capture ends at a turn of the decision, and the lock count restarts while the capture holds it), so the sequencer gives the capture for an early and for a late decision, and the lock detector gives the shift for each. The filter works out the outcome of each decision from registers alone, with its capture, shift, saturation and DAC lines, and ``early`` chooses between the two in ``decision_select``. The sequencer and the lock detector select their own next states the same way, so every path from ``early`` ends in one multiplexer. ``decision_select`` keeps its hierarchy in the stock flow's synthesis, so the decision cannot be folded back into the adders. The nudge limits of both gears are registered and recomputed on every edge from the running gears. The running gears change only when a bin is loaded, so gears that you write to the running mode's set take effect at the next ``bin_go``, and the registered limits always belong to the gears in use.

The codes leave the logic after the clock tree, a register and the gates that drive the code lines (the flow buffers the input ports only), 2.82 ns after the falling edge at slow and 1.27 ns at fast in the routed layout (``python3 flow/run_flow.py`` on the tree with the tracking gate on the store). The SDC gives them 3.0 ns, and the model holds every code step for the delay of its corner (``CODE_DELAY_S`` in ``model/logic.py``), because each part of the delay is lost from the step before the next decision (doc/notes/logic-code-delay.md).

Lock and loss of lock
---------------------

Lock is asserted after 32 tracking cycles in a row with the integral code within ±8 LSB of the code where the count started. At that moment the gear shifts to low and the integral is loaded with the mean fine code of those 32 cycles, or with the stored integral code at the first shift after a stored-code relock (see Relock). This is done because the high gear's limit cycle leaves the integral up to about 20 LSB away from the code that the loop needs, which the low gear's integral returns only long after the blank. After a stored-code release the count starts when the capture ends, and because the integral is held, it normally ends 32 cycles later. While ``cal_fail`` is set, or the integral is railed in band 0 or band 31, the count is held at its start, so lock is never asserted beside ``cal_fail``. Without this, the railed integral stays inside the window, and lock pulsed about 70 times in 4,000 cycles in the model.

An integral code railed with no band left (at 0 in band 0, or at 1023 with the integral at 65535 in band 31) asserts ``cal_fail`` once it has stayed railed for 32 tracking cycles in a row (``RAIL_CYCLES``). A target beyond the end band keeps the integral railed for at least 167 cycles at a stretch in the model's edge cases, while a target inside it can rail it for a few cycles as the loop pulls in (up to 22 cycles from a preset of 1 on the test parameters, none with the preset kept off the rail). ``cal_fail`` then stays set until ``bin_go`` or reset, with the sequencer still tracking.

While lock is held, loss of lock is asserted, lock is dropped and the high gear returns on either of these:

* a run of equal decisions, counted only from the end of the 64-cycle blank that follows the shift, of 16 in fractional mode (``LOSS_RUN``) and 24 in integer mode or with a numerator of 0 (``LOSS_RUN_INT``),
* an integral code railed with no band left. ``cal_fail`` follows if the rail holds for 32 cycles.

The integer run is longer because the modulator does not dither the decisions there, and the flicker of the ring holds the integer low gear's decisions on one side for up to 18 cycles in a held lock (model, every corner), against at most 6 in fractional mode. In the model at fast (model bench parameters, without noise and with three seeds), a phase step of the reference of 1 to 2.5 ns is flagged 12 to 15 cycles after it in fractional mode and 20 to 23 cycles after it in integer mode. At fast and typ without noise, a frequency step of 0.5% to 3% is flagged within 16 to 19 cycles in fractional mode, and one of 0.2% to 2% within 24 to 40 cycles in integer mode. The low gear follows a smaller step without a slip. A larger step slips cycles so fast that the runs stay shorter than the limit, and the run rule does not flag it.

A railed fine code in any other band is not a loss of lock, because the band nudge moves the loop into the next band first. ``lol`` stays high until lock is asserted again.

Logic bench
-----------

The logic bench is the self-checking testbench ``benches/logic/logic_tb.sv``. It closes the loop around a behavioural plant (``benches/logic/logic_plant.sv``) with the DCO's table by search code, the DAC settling (separate time constants up and down), the divider delay and release error, and the detector offset, all read from ``benches/logic/plant_typ.txt``. The plant takes the search code as 4·``range_trim`` plus the number of band lines set. The file is written by ``make plant`` from the typical corner's block measurements (the model bench's params.json at typ), and it is committed with its generator ``model/plant.py``. Regenerate it whenever a block changes.

.. list-table::
   :header-rows: 1

   * - Plant file line
     - Contents
   * - ``corner``, ``f_ref_hz``
     - Corner name and the reference of the measurements
   * - ``fine_codes N C0 ... C(N-1)``
     - Number of fine codes in the table (2 to 8) and the codes
   * - ``code C F0 ... F(N-1)``
     - DCO frequency in Hz at search code C and each fine code, one line for every C from 0 to 59
   * - ``dac_tau_up_ps``, ``dac_tau_down_ps``, ``divider_delay_ps``, ``release_error_cycles``, ``detector_offset_ps``
     - One value each

Lines that begin with ``#`` are skipped. A code that is missing or repeated, a ``code`` line before ``fine_codes``, a line with the wrong number of values and any other line (a ``band`` line of the earlier format among them) stop the bench, and so does a missing scalar.

Run the bench with a progress line for each case:

.. code-block:: sh

   make logic

The runner ``benches/logic/run_logic.py`` compiles two builds (the normal start, and the running start that the co-simulated benches use), prints every check as PASS or FAIL, and ends with ``failures`` and ``unknown_outputs``. A failed compile, a missing or unreadable plant file or a bench that stops early exits non-zero. ``--only GROUP`` runs one group and ``--plant FILE`` another plant. ``make test-rtl`` runs the same bench.

The cases place their targets from the plant file. Targets just inside code 0 and code 59 sit at fine code 128 of code 0 and 895 of code 59, reached with N = 24 + 5/48 and a reference of target/N, and they must lock at trim 0 band 0 and at trim 7 band 31. Targets just beyond them sit 2% of the end code's fine span below fine code 0 of code 0 and above fine code 1023 of code 59, reached the same way. The references 20% low and high use the least integer N whose target at 125 MHz lies above fine code 128 of code 0, and the greatest whose target lies below fine code 895 of code 59. These two cases and unreachable_200mhz first check that their target lies beyond the plant's reach. The fail state of the reset cases is reached with a target 10% above the top of code 59. The sweep places 12 targets across the fine range of code 24 (band 16 at the reset trim).

Case bin_trims (group ``trims``) locks bin 0 at 19 + 1/5 and bin 1 at 25 + 3/5 and checks that their stored trims are at least two steps apart. ``bin_go`` back to bin 0 must then relock from its stored codes within 187 cycles and at its own trim. A write of bin 1's trim to bin 0 must clear bin 0's flag and read back without reaching the running loop, and the next ``bin_go`` to bin 0 must run the search and store bin 0's own trim again.

Cases bin_leave and bin_leave_cal_fail (group ``leave``) leave a bin before its codes are stored. bin_leave cold-starts bin 0 at 24 + 5/48, locks bin 1 at 19 + 1/5 by a search, presses ``bin_go`` to bin 2 (25 + 3/5) and, 250 cycles later while bin 2's search still runs, back to bin 1, which must relock from its stored codes. Bin 2 must then read valid 0, and the next ``bin_go`` to it must run the search and hold lock at its own ratio. bin_leave_cal_fail cold-starts bin 0 at 25 + 3/5 from a 100 MHz reference and presses ``bin_go`` to bin 1 at integer 16, whose target of 1.6 GHz lies below code 0. After the cal_fail bin 1 must read valid 0, and after a stored-code relock of bin 0 the next ``bin_go`` to bin 1 must run the search again, end in cal_fail and never assert lock.

Results
~~~~~~~

The committed plant still has the earlier format with one line for each band at a single trim, so the bench stops on it at its first ``band`` line. Until ``model/plant.py`` writes the table by search code, the bench was run on a provisional plant converted by hand from the committed one. Band b at trim 2 was taken as code b + 8, and codes 0 to 7 and 40 to 59 were extended linearly by the step of the end band, which gives a reach of 1.276 to 4.832 GHz. That file is not part of the project, and every figure below must be taken again on the generated plant.

The table comes from one run of ``python3 benches/logic/run_logic.py --plant`` on that plant, logic view, working tree with the six-step search. Cycle counts are reference cycles at the case's reference, from the release of reset or from ``bin_go``.

.. list-table::
   :header-rows: 1

   * - Case
     - What is checked
     - Result
   * - Reset in every sequencer state (settle, search wait, search count, check count, hold, release, track, track locked, fail)
     - Every output known from the first clock on, restart in the first state
     - 18 of 18, no unknown output
   * - Cold start at N = 19 + 1/5, 24 + 5/48 and 25 + 3/5, four count phases each
     - Lock within 1,000 cycles (8 us), held 200 cycles with no slip, no cal_fail
     - 12 of 12, lock at 702 to 897 cycles
   * - Targets swept across code 24 in 12 steps, four count phases each
     - As the cold start
     - 48 of 48, lock at 702 to 937 cycles
   * - Integer mode, N = 24 (3.0 GHz)
     - Lock within 1,000 cycles, then 2,000 low-gear cycles with no loss of lock and no gear change
     - 3 of 3, lock at 761 cycles
   * - DCO 30 MHz fast and 30 MHz slow after the search
     - Lock within 1,000 cycles, held
     - 4 of 4, lock at 887 and 799 cycles
   * - References 20% low (N = 16) and 20% high (N = 31), N = 24 from 200 MHz
     - Target beyond the reach, then cal_fail asserted and lock never asserted over 1,500 cycles
     - 0 of 6, every target lies inside the provisional reach and locks (doc/notes/logic-trim-reach-cases.md)
   * - Targets just inside code 0 and code 59, four count phases each
     - Lock within 1,000 cycles at trim 0 band 0 and at trim 7 band 31, held 200 cycles
     - 12 of 16. Code 0 (54.01 MHz reference) locks at 847 to 948 cycles. Code 59 (199.80 MHz reference) reaches trim 7 band 31 but does not lock within 1,000 cycles (doc/notes/logic-trim-top-code-preset.md)
   * - Targets just beyond code 0 and code 59, two count phases each
     - cal_fail asserted and lock never asserted over 4,000 cycles
     - 4 of 4, cal_fail from a held rail at 921 and 937 cycles (code 0) and 860 and 960 cycles (code 59)
   * - bin 0 at N = 20, bin_go to bin 1 (N = 25), rewrite of N in bin 0 and bin_go to it
     - Writes to another bin leave lock held, search on a bin without codes, valid flag cleared by the write, lock held
     - 7 of 7, lock at 763 to 801 cycles
   * - bin_trims: bins at trims two or more steps apart, relock, trim write
     - As described above
     - 12 of 12, bin 0 stored at trim 0 and bin 1 at trim 3, relock of bin 0 at trim 0 in 60 cycles, search after the trim write back to trim 0
   * - Drift of 8 kHz a cycle, down and up, from a lock near each rail
     - Band nudged by one with no loss of lock, lock held after it
     - 6 of 6
   * - Relock sequence 24 + 5/48, 25 + 3/5, 19 + 1/5, integer 20 and back, twice
     - Search on the first visit, stored-code relock within 187 cycles (1.5 us) after it, lock held, modulator output within -1 to +2
     - 18 of 18, stored-code relocks at 56 to 67 cycles, output -1 to +1
   * - The same sequence with the release error moved to +8 and to -8 DCO cycles for the stored-code relocks
     - As the relock sequence
     - 36 of 36, stored-code relocks at 57 to 91 cycles
   * - Refused writes (12 kinds, a trim of 8 among them) while bin 0 runs, then a legal gear write to bin 0
     - Status bit set and cleared, every bin unchanged, loop locked throughout, running gear unchanged until bin_go
     - 18 of 18
   * - Reference stopped for 10 cycles, back 2.5 ns late, and reference steps of +1% and -1% in fractional and integer mode
     - Codes held, loss of lock, lock again, held, and loss of lock within 100 cycles of a step
     - 13 of 13
   * - search_nearer: 116.48 MHz reference with N = 25 + 3/50, four count phases
     - The raw count distances keep a farther code, the search chooses the nearest counted code, lock held
     - 12 of 12, codes 24 (64 cycles, 35.2 MHz below) and 25 (128 cycles, 22.5 MHz above), code 25 chosen, lock at 715 to 893 cycles
   * - Host port latency, bin_go held through reset, gear writes and the per-mode sets
     - As in the case names
     - 29 of 29
   * - search_clear
     - Modulator error registers at zero in every search of the build
     - 1 of 1, 119 searches
   * - Running start, divider 600 ps early and late
     - Lock within 250 cycles, low gear, held 300 cycles
     - 6 of 6, lock at 47 and 67 cycles

In all, 259 of 269 checks passed, ``failures = 10`` and ``unknown_outputs = 0``, in 35.0 s of simulation CPU. On the band plant with the five-step search the bench had passed all of its 255 checks. The provisional plant has the same frequencies at codes 8 to 39 as the band plant at bands 0 to 31, so the cold starts compare directly. Of the 12 cold starts 8 lock exactly 6 cycles later, the added step's wait and latency, and the others between 24 cycles earlier and 66 cycles later, where the search counted other codes. Of the 48 sweep targets 32 lock 6 cycles later and the others between 54 cycles earlier and 104 cycles later. The stored-code relocks give the same cycles as before.

The planted bug ``tests/faults/logic_search_keeps_fast_half.patch``, which keeps the probe when a count reads fast, was applied to a copy with the provisional plant in place of the committed one. ``python3 benches/logic/run_logic.py --strict --only cold`` then missed 12 of 12 cold starts, printed ``missed: cold_`` for each and exited 1. The search harness of ``tests/test_model_logic.py`` fails on the same copy.

Cases bin_leave and bin_leave_cal_fail came after that run. On the committed plant (``benches/logic/plant_typ.txt``), ``python3 benches/logic/run_logic.py --only leave`` (RTL, logic view) passes 15 of 15 checks (the two cases and search_clear): bin 2, left 250 cycles into its search, reads valid 0, and its next ``bin_go`` searches and locks at cycle 695 with 0.25 DCO cycles of phase spread over 200 cycles; bin 1 reads valid 0 after its cal_fail and searches again into cal_fail with lock never asserted (doc/notes/logic-bin-store-after-go.md). The planted bug ``tests/faults/bin_store_untracked.patch`` takes the tracking gate off the store; the same run on a copy with it misses 5 of 15, and signoff runs it as a fault with ``--strict --only leave``.
