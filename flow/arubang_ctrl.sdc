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
# The register port and the bin controls come from host registers on the rising edge of
# clk_ref. They get a quarter period, and the status outputs are due a quarter period
# before the next rising edge.
set host_inputs [get_ports {bin_sel[*] bin_go reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk_ref -max 2.0 $host_inputs
set_input_delay -clock clk_ref -min 0.0 $host_inputs
set host_outputs [get_ports {reg_rdata[*] lock lol cal_fail gear_high}]
set_output_delay -clock clk_ref -max 2.0 $host_outputs
set_output_delay -clock clk_ref -min 0.0 $host_outputs

# DCO codes
# The loop is designed around the codes changing at the falling edge, half a period before
# the next decision. They must settle within 1 ns of that edge, so the loop delay grows by
# at most an eighth of the cycle. The DAC has no clock, so the minimum is zero.
set dco_outputs [get_ports {band[*] range_trim[*] fine_msb[*] fine_lsb[*]}]
set_output_delay -clock clk_ref -clock_fall -max 7.0 $dco_outputs
set_output_delay -clock clk_ref -clock_fall -min 0.0 $dco_outputs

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
# by at most one count. The settings that go the other way (ratio, modulator mode, the
# modulator clear and the counter reset) change only while the divider is held or at the
# start of a search, whose first counts are discarded. They get the same bound. Hold is not
# checked across the crossings, whose launch and capture edges have no fixed relation.
set gray_capture [get_pins -hierarchical {*gray_meta*/D}]
set_max_delay -ignore_clock_latency 3.636 -from [get_clocks div_clk] -to $gray_capture
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk_ref]
set_max_delay -ignore_clock_latency 3.636 -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div_clk]
