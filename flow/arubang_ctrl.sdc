# Control logic constraints

# Clocks
# Most of the logic acts on the falling edge of clk_ref, half a period after the
# detector decides at the rising edge. div_clk is div_out, timed at 4.4 GHz over 16.
create_clock -name clk_ref -period 8.0 -waveform {0 4.0} [get_ports clk_ref]
create_clock -name div_clk -period 3.636 [get_ports div_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Propagate once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays count from the edge at the clock port. The detector and the retiming flop
# take ref_clk and div_out ahead of this block's clock tree, so the tree's latency adds
# to every output path.

# Detector decision
# early settles 0.96381 ns after the rising edge of ref_clk at the slow corner, for an
# input 0.1 ps from the switching point (detector bench, schematic, CI run of commit
# e859610). A larger input resolves sooner, so the hold side takes zero.
set_input_delay -clock clk_ref -max 0.964 [get_ports early]
set_input_delay -clock clk_ref -min 0.0 [get_ports early]

# Host ports
# Neither the specification nor the architecture gives the host's timing. The host is taken
# to drive the register port and the bin controls from its own registers on the rising edge
# of clk_ref and to sample the outputs at the next rising edge, and it keeps a quarter period
# (2.0 ns) of its own on each side. Every host input is registered on the falling edge at the
# boundary and reg_rdata comes from a register, so the logic has about half a period on
# either side (doc/notes/flow-register-port.md).
set host_inputs [get_ports {bin_sel[*] bin_go reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk_ref -max 2.0 $host_inputs
set_input_delay -clock clk_ref -min 0.0 $host_inputs
set host_outputs [get_ports {reg_rdata[*] lock lol cal_fail gear_high}]
set_output_delay -clock clk_ref -max 2.0 $host_outputs
set_output_delay -clock clk_ref -min 0.0 $host_outputs

# DCO codes
# The codes change on the falling edge of clk_ref, half a period before the next decision.
# The clock tree (about 2.1 ns at slow), the register and the gates that drive the code
# lines delay them, and every part of the delay is lost from the step before the next
# decision. The model holds each code step for the code delay of its corner
# (model/logic.py CODE_DELAY_S, 3.0 ns at slow), so the codes get that much from the edge
# at the clock port. The routed logic delivered them 2.82 ns after the edge at slow and
# 1.27 ns at fast. The DAC has no clock, so the minimum is zero (doc/notes/logic-code-delay.md).
set dco_outputs [get_ports {band[*] range_trim[*] fine_msb[*] fine_lsb[*]}]
set_output_delay -clock clk_ref -clock_fall -max 5.0 $dco_outputs
set_output_delay -clock clk_ref -clock_fall -min 0.0 $dco_outputs

# Code line loads
# Each of the 101 code lines runs on Metal2 (0.169 fF/um, the kit's setRC.tcl) to its pin on
# the bottom edge of its array, at most the array's width plus 100 um, the spacing that
# doc/dco_floorplan.md takes between the arrays and the core. The line's wiring inside the
# array and its switch gates at 15.4 fF/um2 come on top (extracted dco_coarse and dco_fine,
# toxo of sg13_lv_nmos). A band line has 435 um (73.5 fF), 0.9 fF inside and 2.0 fF of gate.
# The worst trim line, trim2, drives a column at each end of the array through 49.3 fF of
# wire and has 32.0 fF of gate. A fine line has 347 um (58.7 fF), 0.4 fF inside and 0.3 fF
# of gate.
set_load 0.077 [get_ports {band[*]}]
set_load 0.155 [get_ports {range_trim[*]}]
set_load 0.060 [get_ports {fine_msb[*] fine_lsb[*]}]

# Retiming flop
# Estimates from spice/retime_flop.sp, for which no bench measures setup or hold. Its
# master latches close five gate delays after the clock edge, so the setup time is taken
# as 0.1 ns with no credit for that delay, and the hold time as 0.25 ns, five gate delays
# at the slow corner with margin. div_run is loaded on the rising edge of ref_clk and p on
# the rising edge of div_out.
set_output_delay -clock clk_ref -max 0.1 [get_ports div_run]
set_output_delay -clock clk_ref -min -0.25 [get_ports div_run]
set_output_delay -clock div_clk -max 0.1 [get_ports {p[*]}]
set_output_delay -clock div_clk -min -0.25 [get_ports {p[*]}]

# Reset
# rst_n is asynchronous and reaches only the two-stage reset synchronizer. Its bound of
# one period keeps the path short, and its hold is not checked because the synchronizer
# takes care of a release next to the edge.
set_input_delay -clock clk_ref 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 8.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Clock crossings
# The two clocks are asynchronous. From div_clk only the Gray count crosses, into the first
# synchronizer stage, and it is bounded by one div_clk period so that a sampled code is off
# by at most one count. The paths that go the other way (the ratio into p, the modulator
# clear and the counter reset) get the same bound. Hold is not checked across the crossings,
# whose launch and capture edges have no fixed relation.
set gray_capture [get_pins -hierarchical {*gray_meta*/D}]
set_max_delay -ignore_clock_latency 3.636 -from [get_clocks div_clk] -to $gray_capture
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk_ref]
set_max_delay -ignore_clock_latency 3.636 -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div_clk]

# Modulator settings
# num, den and the modulator mode change only while div_run holds the modulator cleared, or
# at the start of a search, whose mode clears it within a few divisions and whose first
# counts are discarded. Their paths into the modulator's registers get one reference period.
set dsm2_data [get_pins -hierarchical {*u_dsm2.*/D}]
set_max_delay -ignore_clock_latency 8.0 -from [get_clocks clk_ref] -to $dsm2_data

# Modulator error loop
# The loop from the modulator's registers back into them is timed to the shortest division
# in fractional mode instead of div_clk. A division lasts n_int + y >= n_int - 1 DCO
# periods, and a DCO on its target runs below (n_int + 1) times 125 MHz, so at the lowest
# fractional n_int of 17 a division lasts at least 16/18 of a reference period (7.11 ns). The
# bound of 6.8 ns leaves room for a DCO one band (at most 3.5%) above its target, as after
# the search or a relock. A two-period multicycle would give 7.27 ns, more than that.
# During the search, at modulus 16, these registers stay cleared, which the logic bench
# checks in every search. After a cal_fail the DCO can sit at a rail far from its target
# with the divider running, so the modulator may mistime until the next bin_go clears it.
set_max_delay 6.8 -from [get_pins -hierarchical {*u_dsm2.*/CLK}] -to $dsm2_data
