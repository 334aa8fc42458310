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
     - Settle wait, search, hold, release and tracking, bin_go, cal_fail
   * - band_search
     - Five-step binary search at modulus 16, choice of the nearer band, check count, recount at an end code and integral preset
   * - freq_counter
     - Counter of ``div_out`` edges in Gray code, synchronized into the reference domain
   * - loop_filter
     - Proportional-integral filter with two gears, band nudge near a rail, fine code saturated to 0 to 1023
   * - dsm2
     - Second-order error-feedback modulator modulo den, outputs -1 to +2, cleared while ``div_run`` is low
   * - lock_detect
     - Lock, loss of lock, blank after the gear shift, integral centred on the mean fine code at the shift
   * - bin_regs
     - Eight speed bins with their settings, stored codes and valid flags, and the running copy of one bin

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
     - Speed bin and its start strobe, taken on the rising edge of bin_go
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - in, in, in, out
     - 6, 16, 1, 16
     - Register port, written on the falling edge of clk_ref, read combinationally
   * - band, range_trim
     - out
     - 31, 3
     - Thermometer band code, base-current trim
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
     - Lock, loss of lock, calibration failed, high gear

Registers
---------

The eight speed bins sit behind a bin pointer. Addresses 0x01 to 0x0b show the bin that ``bin_ptr`` selects. A write to a bin never reaches the running loop directly. The loop runs on a copy of one bin, which is taken on ``bin_go`` and, after reset, at the end of the settle wait, so you can program bin 0 during the first 30 cycles after the reset is released.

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
     - Bin shown at 0x01 to 0x0b, 0 to 7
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
     - 1 for fractional mode, 0 for integer mode. A write also loads that mode's default gears into 0x05 to 0x08
   * - 0x05, 0x06
     - kp_high, ki_high
     - read, write
     - 110, 96
     - High gear, Kp in fine LSBs (0 to 1023) and Ki in 1/64 LSB a cycle (0 to 4095)
   * - 0x07, 0x08
     - kp_low, ki_low
     - read, write
     - 37, 64
     - Low gear (13 and 40 in integer mode)
   * - 0x09, 0x0a
     - band, integral
     - read
     - 16, 512
     - Stored band and integral codes of the bin
   * - 0x0b
     - valid
     - read
     - 0
     - Set when the bin's codes are stored after lock
   * - 0x0c
     - range_trim
     - read, write
     - 2
     - Base-current trim of the DCO, 0 to 7, applied at once
   * - 0x10
     - status
     - read, a write clears bit 5
     - 
     - See the next table
   * - 0x11 to 0x13
     - integral, fine, band codes
     - read
     - 
     - Present codes of the loop

Every bin resets to the values above, which are the parameters ``RESET_N_INT``, ``RESET_NUM``, ``RESET_DEN``, ``RESET_FRAC``, ``RESET_BAND``, ``RESET_INTEGRAL`` and the gear parameters ``KP_HIGH``, ``KI_HIGH``, ``KP_LOW``, ``KI_LOW``, ``KP_LOW_INT`` and ``KI_LOW_INT``.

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

A write that would leave a bin out of range is refused. The bin keeps its old value and status bit 5 is set. Each field is checked against the other fields of the same bin:

* ``n_int`` must lie within 17 to 29 in fractional mode and 16 to 31 in integer mode, because the divider reaches 16 to 31 and P = n_int + y with y from -1 to +2.
* In fractional mode, ``den`` must not be 0 and ``num`` must be below ``den``. Writing ``mode`` to 1 is refused unless the bin already meets these rules.
* A value above the field's range is refused (``bin_ptr``, ``kp``, ``ki``, ``mode``, ``range_trim``), and so is a write to a read-only or unused address.

Because of these rules the order of writes matters. To reprogram a bin freely, write ``mode`` to 0 first, then ``n_int``, ``num`` and ``den``, and ``mode`` to 1 last.

Speed bins
----------

Each bin holds N, the mode, both gears, a stored band code, a stored integral code and a valid flag. On the rising edge of ``lock`` the running bin stores the present band and integral codes and sets its flag, and while lock is held the stored codes follow the present ones. The flag is cleared by reset and by a write to the bin's ``n_int``, ``num``, ``den`` or ``mode``. Such a write to the running bin also stops the storing until the next ``bin_go``, so codes found for the old ratio are never marked valid for the new one.

``bin_go`` makes ``bin_sel`` the running bin. If its flag is set, the logic relocks from the stored codes. If not, it runs the band search. A reset clears every flag, so the first visit to each bin after reset runs the search.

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
     - band 16, fine 512
   * - Settle wait (cold start only)
     - 32
     - held
     - band 16, fine 512
   * - Search, five steps
     - 4 + 64, 4 + 64, 4 + 64, 4 + 128, 4 + 128 (468 in all)
     - modulus 16, modulator cleared
     - band under test, fine 512
   * - Check count
     - 4 + 128
     - modulus 16, modulator cleared
     - chosen band, fine 512
   * - Hold
     - 16
     - held, ratio of the running bin loaded, modulator cleared
     - chosen or stored band, integral and fine code at the preset
   * - Release
     - 1
     - released at the next rising edge of the reference
     - held
   * - Track
     - until lock, then on
     - running
     - loop filter

A cold start therefore reaches tracking 651 cycles (5.2 us) after the reset is released, and a relock from stored codes reaches it 17 cycles after ``bin_go``. A ``bin_go`` to a bin without stored codes runs the search, check, hold and release without the settle wait (617 cycles). It switches the divider to modulus 16 while it runs, so one division may be garbled, and the first wait of the search absorbs it.

With the parameter ``RESET_RUNNING`` set, the logic leaves reset in tracking in the high gear, with the divider running, the reset band and integral codes loaded and bin 0 valid. The co-simulated benches start this way.

Band search
~~~~~~~~~~~

Each step sets the band to ``sar | bit`` for bit = 16, 8, 4, 2 and 1, waits 4 cycles, and counts ``div_out`` edges over its window of W cycles (64 in the first three steps, 128 in the last two). The loop filter applies the band one cycle after the step starts, and both snapshots of the count pass the same two-flop synchronizer, so the count covers W cycles that start one cycle after the band is applied. The target of a window is

   T(W) = (W/16)·n_int + round((W/16)·num/den), ties rounded up (fractional mode), or (W/16)·n_int (integer mode).

A count below T(W) means the DCO is slow, so the bit is kept. Every counted band's distance ``|count - T(W)|`` is kept, and the chosen band is the counted band with the least distance (a tie goes to the later count). Band 0 is never counted, so a search that drops every bit chooses band 0 and leaves it to the check count.

The check count measures the chosen band once more over 128 cycles at fine code 512. Its residual r = T(128) - count gives the integral preset 512 + 92·r (``COUNT_GAIN``, fine LSBs a count), clamped to 1 to 1022.

``COUNT_GAIN`` fits a 125 MHz reference and the middle bands at typ. In band 0 at the fast corner one count is only about 67 LSB, so a preset below -92 or above 1023 + 92 does not by itself show that the target is out of reach. In that case the band is counted again over 128 cycles with the fine code at the end on the target's side (1 when the DCO was fast, 1022 when it was slow). If that recount still misses the target by more than one count, the target lies beyond the fine range plus the count error, so ``cal_fail`` is asserted and the sequencer stops in its fail state with the divider held and lock never asserted, until ``bin_go`` or reset. Otherwise the preset is the end code moved toward mid-scale by round(511·r'/s), where r' is the recount's residual and s is the difference between the check count and the recount, which is the band's own gain over 511 codes. A serial divider takes 10 cycles for it. The recount and the division add 142 cycles, and only a start whose check misses takes them.

Relock
~~~~~~

On ``bin_go`` to a bin with stored codes the divider is held, the ratio and gears of the bin are copied, the modulator is cleared, the stored band and integral codes are loaded, and after 16 cycles for the DAC and the ring the divider is released. The loop acquires in the high gear.

The stored codes already hold the right frequency, and the error left is the phase of the first division, set by the divider's release error (up to 8 DCO cycles, 1.22 at typ and 0.51 at fast in the model bench). After such a release the integral takes no step, the proportional step is doubled and the lock count is held at zero during a capture, so the proportional path removes that phase at about 95 ps a cycle at typ without winding up the integral. In the first 16 tracking cycles the capture ends only at a change of decision that follows at least 4 equal decisions, because the first decision can come before the first divider edge, and a phase error near half a period flips the next few decisions with the wrap and the modulator's dither. After those 16 cycles any change of decision ends it, and a capture with no change ends after 128 cycles. With the single step the slow corner slewed about 33 ps a cycle, so half a period took about 120 cycles, and the earlier limit of 64 cycles released the integral while the phase was still being removed.

At the gear shift after a stored-code relock the integral is loaded with the stored integral code instead of the mean fine code, as long as the band is still the stored one. The mean code of the high gear sits about 20 LSB (typ, extracted DCO, model) below the code that the low gear needs, because the fine DAC settles unequally on up and down steps (rho_e), each turn of the decision gains phase in proportion to the step, and the high gear turns with three times the step of the low gear.

Loop filter
-----------

Each tracking cycle steps the integral I (16 bits, 6 of them fractional) by Ki down on an early decision and up on a late one, saturated. When the integral code comes within two proportional steps of a rail, the band moves by one and the integral is re-centred by one coarse unit (``COARSE_UNIT``, 341 LSB, which must match the band step of the DCO):

* integral code at most 2·Kp and band above 0: band down, integral up by 341 LSB,
* integral code at least 1023 - 2·Kp and band below 31: band up, integral down by 341 LSB.

The fine code is then the integral code minus Kp on an early decision and plus Kp on a late one, saturated to 0 to 1023. During the capture after a stored-code relock the proportional step is doubled, and the nudge still uses the gear's own Kp. The gear is high while lock is low and low while lock is high.

Lock and loss of lock
---------------------

Lock is asserted after 32 tracking cycles in a row with the integral code within ±8 LSB of the code where the count started. At that moment the gear shifts to low and the integral is loaded with the mean fine code of those 32 cycles, or with the stored integral code after a stored-code relock (see Relock). This is done because the high gear's limit cycle leaves the integral up to about 20 LSB away from the code that the loop needs, which the low gear's integral returns only long after the blank. After a stored-code release the count starts when the capture ends. While ``cal_fail`` is set, or the integral is railed in band 0 or band 31, the count is held at its start, so lock is never asserted beside ``cal_fail``. Without this, the railed integral stays inside the window, and lock pulsed about 70 times in 4,000 cycles in the model.

While lock is held, loss of lock is asserted, lock is dropped and the high gear returns on either of these:

* 16 equal decisions in a row, counted only from the end of the 64-cycle blank that follows the shift,
* an integral code railed with no band left, at 0 in band 0 or at 1023 (integral 65535) in band 31. This also asserts ``cal_fail``.

A railed fine code in any other band is not a loss of lock, because the band nudge moves the loop into the next band first. ``lol`` stays high until lock is asserted again.

Logic bench
-----------

The logic bench is the self-checking testbench ``benches/logic/logic_tb.sv``. It closes the loop around a behavioural plant (``benches/logic/logic_plant.sv``) with the DCO's band and fine tables, the DAC settling (separate time constants up and down), the divider delay and release error, and the detector offset, all read from ``benches/logic/plant_typ.txt``. That file is written by ``make plant`` from the typical corner's block measurements (the model bench's params.json at typ), and it is committed with its generator ``model/plant.py``. Regenerate it whenever a block changes.

Run the bench with a progress line for each case:

.. code-block:: sh

   make logic

The runner ``benches/logic/run_logic.py`` compiles two builds (the normal start, and the running start that the co-simulated benches use), prints every check as PASS or FAIL, and ends with ``failures`` and ``unknown_outputs``. A failed compile, a missing plant file or a bench that stops early exits non-zero. ``--only GROUP`` runs one group and ``--plant FILE`` another plant. ``make test-rtl`` runs the same bench.

The cases place their targets from the plant file. Targets just inside band 0 and band 31 sit at fine code 128 of band 0 and 895 of band 31, reached with N = 24 + 5/48 and a reference of target/N. The references 20% low and high use the least integer N whose target at 125 MHz lies above fine code 128 of band 0, and the greatest whose target lies below fine code 895 of band 31.

Results
~~~~~~~

The table comes from one run of the logic bench (``make test``, which runs ``benches/logic/run_logic.py``), logic view, on the plant generated from the model bench at typ on the schematic, with the low gears 37/64 and 14/32, the capture rule above and the preset kept within 1 to 1022. Cycle counts are reference cycles at the case's reference, from the release of reset or from ``bin_go``.

.. list-table::
   :header-rows: 1

   * - Case
     - What is checked
     - Result
   * - Reset in every sequencer state (settle, search wait, search count, check count, hold, release, track, track locked, fail)
     - Every output known from the first clock on, restart in the first state
     - 18 of 18 checks pass, no unknown output
   * - Cold start at N = 19 + 1/5, 24 + 5/48 and 25 + 3/5, four count phases each
     - Lock within 1,000 cycles (8 us), held 200 cycles with no slip, no cal_fail
     - 12 of 12, lock at 691 to 913 cycles
   * - Targets swept across band 16 in 12 steps, four count phases each
     - As the cold start
     - 48 of 48, lock at 691 to 903 cycles
   * - Integer mode, N = 24 (3.0 GHz)
     - Lock within 1,000 cycles, then 2,000 low-gear cycles with no loss of lock and no gear change
     - 3 of 3, lock at 703 cycles
   * - DCO 30 MHz fast and 30 MHz slow after the search
     - Lock within 1,000 cycles, held
     - 4 of 4, lock at 717 to 965 cycles
   * - References 20% low (N = 16) and 20% high (N = 31), N = 24 from 200 MHz
     - cal_fail asserted, lock never asserted over 1,500 cycles
     - 5 of 5
   * - Targets just inside band 0 and band 31
     - Lock in that band, held
     - 4 of 4 on the plant from the extracted DCO: band 0 (75.84 MHz reference) is recounted at code 1, preset to 140 and locks at 826 cycles, and band 31 locks at 813 cycles
   * - bin 0 at N = 20, bin_go to bin 1 (N = 25), rewrite of N in bin 0 and bin_go to it
     - Writes to another bin leave lock held, search on a bin without codes, valid flag cleared by the write, lock held
     - 7 of 7, lock at 664 to 739 cycles
   * - Drift of 8 kHz a cycle, down and up, from a lock near each rail
     - Band nudged by one with no loss of lock, lock held after it
     - 6 of 6, nudge after about 5,060 cycles
   * - Relock sequence 24 + 5/48, 25 + 3/5, 19 + 1/5, integer 20 and back, twice
     - Search on the first visit, stored-code relock within 187 cycles (1.5 us) after it, lock held, modulator output within -1 to +2
     - 18 of 18, output -1 to +1
   * - The same sequence with the release error moved to +8 and to -8 DCO cycles for the stored-code relocks
     - As the relock sequence
     - 36 of 36, stored-code relocks of both sequences at 58 to 150 cycles
   * - Refused writes (11 kinds) while bin 0 runs, then a legal gear write to bin 0
     - Status bit set and cleared, every bin unchanged, loop locked throughout, running gear unchanged until bin_go
     - 17 of 17
   * - Reference stopped for 10 cycles, back 2.5 ns late
     - Codes held, loss of lock, lock again, held
     - 5 of 5, lock again 133 cycles after the return
   * - Running start, divider 600 ps early and late
     - Lock within 250 cycles, low gear, held 300 cycles
     - 6 of 6, lock at 35 to 47 cycles

In all, 188 of 189 checks passed, ``failures = 1`` and ``unknown_outputs = 0``, in about 45 s of CPU. With the recount, on the plant generated from the extracted DCO at typ, 187 of 188 checks pass, ``failures = 1`` and ``unknown_outputs = 0``. The miss is relock_release_late, whose second stored-code relock to 24 + 5/48 does not lock within 187 cycles. It stays in the bench and on the pending list.

The plant has since been generated from the model bench at typ on the extracted DCO. On that plant (``make test`` in the CI run of commit e859610) 186 of 188 checks pass, ``failures = 2`` and ``unknown_outputs = 0``. Besides inside_band0, case relock_release_late misses its second stored-code relock to 24 + 5/48, which does not lock within 187 cycles, as the model's relock rows miss 1.5 us on the extracted DCO, and the lock-held check that follows that relock is not reached. Both misses stay in the bench and on the pending list. The figures of the table above were not rerun case by case on the new plant.

With the recount and with the capture and shift described under Relock, ``make logic`` on the same plant gives 189 checks, ``failures = 0`` and ``unknown_outputs = 0``. Case relock_release_late passes, with stored-code relocks at 58 to 113 cycles.
