* Divider retiming flops

* Static inverter
.subckt retime_inv out in VDD VSS wn=0.3u wp=0.6u
xn out in VSS VSS sg13_lv_nmos w={wn} l=0.13u
xp out in VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends retime_inv

* Transmission-gate latch
* The keeper is a weak 0.15/0.5 um inverter that the minimum gate overdrives.
.subckt retime_latch d en dis q VDD VSS wn=0.3u wp=0.6u
xnin inner en d VSS sg13_lv_nmos w=0.3u l=0.13u
xpin inner dis d VDD sg13_lv_pmos w=0.3u l=0.13u
xfwd q inner VDD VSS retime_inv wn={wn} wp={wp}
xnkeep inner q VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xpkeep inner q VDD VDD sg13_lv_pmos w=0.15u l=0.5u
.ends retime_latch

.subckt retime_flop div_out ref_clk p_in0 p_in1 p_in2 p_in3 run_in p0 p1 p2 p3 run VDD VSS

* Reference clock phases
* each phase drives two transmission gates
xrefb ref_b ref_clk VDD VSS retime_inv
xreft ref_t ref_b VDD VSS retime_inv

* Run flop on ref_clk
* master transparent while ref_clk is low
xrunm run_in ref_b ref_t run_my VDD VSS retime_latch
* slave output at twice minimum for the CMOS cell preset and the program clocks
xruns run_my ref_t ref_b run VDD VSS retime_latch wn=0.6u wp=1.2u

* Program clocks from div_out
* The program flops pass p_in straight through while run is low, so the ratio loaded during
* a hold applies from the release on.
xdivb div_b div_out VDD VSS retime_inv
* Three more inverters delay the master enable, so the master opens only after the slave has
* closed at the falling edge of div_out.
xdiv1 div_d1 div_b VDD VSS retime_inv
xdiv2 div_d2 div_d1 VDD VSS retime_inv
xdiv3 div_d3 div_d2 VDD VSS retime_inv

* Master enable, not (div_d3 and run)
* minimum NAND with double pull-downs
xnmena master_en div_d3 master_mid VSS sg13_lv_nmos w=0.6u l=0.13u
xnmenb master_mid run VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpmena master_en div_d3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpmenb master_en run VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* Slave enable, not (div_b and run)
xnsena slave_en div_b slave_mid VSS sg13_lv_nmos w=0.6u l=0.13u
xnsenb slave_mid run VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpsena slave_en div_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpsenb slave_en run VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* Enable complements
* each drives four transmission gates
xmdis master_dis master_en VDD VSS retime_inv wn=0.5u wp=1u
xsdis slave_dis slave_en VDD VSS retime_inv wn=0.5u wp=1u

* Program flops on div_out
* slave outputs at twice minimum for the shifter and its wire
xbit0m p_in0 master_en master_dis bit0_my VDD VSS retime_latch
xbit0s bit0_my slave_en slave_dis p0 VDD VSS retime_latch wn=0.6u wp=1.2u
xbit1m p_in1 master_en master_dis bit1_my VDD VSS retime_latch
xbit1s bit1_my slave_en slave_dis p1 VDD VSS retime_latch wn=0.6u wp=1.2u
xbit2m p_in2 master_en master_dis bit2_my VDD VSS retime_latch
xbit2s bit2_my slave_en slave_dis p2 VDD VSS retime_latch wn=0.6u wp=1.2u
xbit3m p_in3 master_en master_dis bit3_my VDD VSS retime_latch
xbit3s bit3_my slave_en slave_dis p3 VDD VSS retime_latch wn=0.6u wp=1.2u

.ends retime_flop
