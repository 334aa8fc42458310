* Multi-modulus divider

.subckt divider ckv_p ckv_n ref_clk p_in0 p_in1 p_in2 p_in3 run_in div_out vbn VCC VDD VSS

* CML cells, tails halved down the chain
xcell1 ckv_p ckv_n mod2_p mod2_n prog0_p prog0_n clock2_p clock2_n mod1_p mod1_n vbn VCC VSS mmd_cml_cell scale=1
xcell2 clock2_p clock2_n mod3_p mod3_n prog1_p prog1_n clock3_p clock3_n mod2_p mod2_n vbn VCC VSS mmd_cml_cell scale=0.5
xcell3 clock3_p clock3_n mod4_p mod4_n prog2_p prog2_n clock4_p clock4_n mod3_p mod3_n vbn VCC VSS mmd_cml_cell scale=0.25

* CMOS cell
* run drives mi, so a low run holds the cell in its preset
xconvert clock4_p clock4_n clock4 vbn VCC VDD VSS cml_to_cmos
xcell4 clock4 run p3 cell4_out div_out div_out_b div_early VDD VSS mmd_cmos_cell

* shifters for the modulus and the program bits
* The modulus shifter takes mo_b, one stage ahead of div_out, so its outputs are swapped.
xshiftmod div_out_b mod4_n mod4_p vbn VCC VDD VSS cmos_to_cml
xshift0 p0 prog0_p prog0_n vbn VCC VDD VSS cmos_to_cml
xshift1 p1 prog1_p prog1_n vbn VCC VDD VSS cmos_to_cml
xshift2 p2 prog2_p prog2_n vbn VCC VDD VSS cmos_to_cml

* retiming, clocked by the light copy of div_out
xretime div_early ref_clk p_in0 p_in1 p_in2 p_in3 run_in p0 p1 p2 p3 run VDD VSS retime_flop

* wire loads, at 0.17 fF/um
* 30 um between neighbouring cells
cwire_clock2_p clock2_p VSS 5f
cwire_clock2_n clock2_n VSS 5f
cwire_clock3_p clock3_p VSS 5f
cwire_clock3_n clock3_n VSS 5f
cwire_clock4_p clock4_p VSS 5f
cwire_clock4_n clock4_n VSS 5f
cwire_mod2_p mod2_p VSS 5f
cwire_mod2_n mod2_n VSS 5f
cwire_mod3_p mod3_p VSS 5f
cwire_mod3_n mod3_n VSS 5f
* 20 um from the converter to the CMOS cell
cwire_clock4 clock4 VSS 3.4f
* 50 um from the shifters to the CML cells
cwire_mod4_p mod4_p VSS 8.5f
cwire_mod4_n mod4_n VSS 8.5f
cwire_prog0_p prog0_p VSS 8.5f
cwire_prog0_n prog0_n VSS 8.5f
cwire_prog1_p prog1_p VSS 8.5f
cwire_prog1_n prog1_n VSS 8.5f
cwire_prog2_p prog2_p VSS 8.5f
cwire_prog2_n prog2_n VSS 8.5f
* 50 um from the retiming flops to the shifters and the CMOS cell
cwire_p0 p0 VSS 8.5f
cwire_p1 p1 VSS 8.5f
cwire_p2 p2 VSS 8.5f
cwire_p3 p3 VSS 8.5f
cwire_run run VSS 8.5f
* 50 um from the CMOS cell to the retiming flops
cwire_div_early div_early VSS 8.5f
* 20 um from the CMOS cell to the modulus shifter
cwire_div_out_b div_out_b VSS 3.4f

.ends divider
