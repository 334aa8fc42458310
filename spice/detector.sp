* Bang-bang phase detector

.subckt detector ref_in div_out ref_clk early VDD VSS

* buffer the reference
xref ref_in ref_clk VDD VSS ref_buffer

* open the window on div_out, close it on the ref_clk fall
xwin div_out ref_clk div_win div_win_n VDD VSS window_latch

* compare at the ref_clk rising edge
xsa ref_clk div_win div_win_n sa_p sa_n VDD VSS strongarm

* hold the decision through precharge
xhold sa_n sa_p early early_n VDD VSS sr_latch

.ends detector
