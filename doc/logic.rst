Control logic
=============

The logic is synthesisable SystemVerilog under ``rtl/``, one module a file. It runs on the falling edge of the reference clock, half a period after the detector's decision, except for the modulator, which runs on ``div_out``. In the co-simulated benches it is compiled by Icarus and joined to ngspice through ``d_cosim`` with the wrapper ``benches/cosim/ctrl_cosim.sv``.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - State
     - Function
   * - arubang_ctrl
     - built
     - Top, register port and reset synchronizer
   * - startup_seq
     - partly built
     - Settle wait with the divider held, release in the high gear, gear shift to the low gear on lock, cal_fail on a railed integral code at band 0 or band 31
   * - loop_filter
     - built without the band nudge
     - Proportional-integral filter with two gears, integral with six fractional bits, fine code saturated to 0 to 1023
   * - dsm2
     - built
     - Second-order error-feedback modulator modulo den, outputs -1 to +2, cleared while div_run is low
   * - lock_detect
     - built
     - Lock after 32 cycles with the integral code within ±8 LSB, loss of lock on 16 equal decisions or a railed integral code
   * - band_search, freq_counter, bin_regs
     - not built
     - Binary band search at modulus 16, Gray-coded div_out counter, eight speed bins with stored codes

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Reset
     - Description
   * - 0x00
     - n_int
     - 24
     - Integer part of N
   * - 0x01
     - num
     - 5
     - Numerator of the fraction
   * - 0x02
     - den
     - 48
     - Denominator of the fraction, 1 to 65535
   * - 0x03
     - mode
     - 1
     - Bit 0 set for fractional mode
   * - 0x04, 0x05
     - kp_high, ki_high
     - 110, 96
     - High gear, Kp in fine LSBs and Ki in 1/64 LSB a cycle
   * - 0x06, 0x07
     - kp_low, ki_low
     - 37, 8
     - Low gear
   * - 0x08, 0x09
     - band, integral
     - 16, 512
     - Preset band and integral codes
   * - 0x0a
     - range_trim
     - 2
     - Base-current trim of the DCO
   * - 0x10
     - status
     - read only
     - {lock, lol, cal_fail, gear_high, div_run}
   * - 0x11 to 0x13
     - integral, fine, band codes
     - read only
     - Present codes

Write the setting registers only while ``div_run`` is low, because they reach the ``div_out`` domain without a synchronizer.

Rules for the parts still to build
----------------------------------

These rules come from cases found by reading the plan. Each case is on the pending list until its part and its logic-bench case exist.

* After the band search, the chosen band is counted once more at mid-scale fine code. When the count misses the target by more than the fine range plus the count error, cal_fail is asserted and lock is blocked. A reference so far off that the target lies above band 31 (N = 24 from 200 MHz, 4.8 GHz) must end in cal_fail, not in lock, because a slipping phase drives the integral code nowhere and the lock window is met.
* Every speed bin has a valid flag, set when its codes are stored after lock and cleared by reset and by a write to its N or mode. A bin_go to a bin whose flag is clear runs the band search instead of the stored-code relock.
* The band nudge acts when the integral code comes within two proportional steps of a rail, and re-centres the integral code by one coarse unit. A railed fine code signals loss of lock only when no further band is available (band 0 at the low rail, band 31 at the high rail), so drift across a band edge does not raise a false alarm.
