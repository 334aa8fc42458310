* PLL analog top

.subckt pll_analog ref_in early ref_clk div_out ckv_p ckv_n clk_out_p clk_out_n
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15
+ band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30
+ trim0 trim1 trim2
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14 msb15
+ msb16 msb17 msb18 msb19 msb20 msb21 msb22 msb23 msb24 msb25 msb26 msb27 msb28 msb29 msb30 msb31
+ msb32 msb33 msb34 msb35 msb36 msb37 msb38 msb39 msb40 msb41 msb42 msb43 msb44 msb45 msb46 msb47
+ msb48 msb49 msb50 msb51 msb52 msb53 msb54 msb55 msb56 msb57 msb58 msb59 msb60 msb61 msb62
+ lsb0 lsb1 lsb2 lsb3
+ p_in0 p_in1 p_in2 p_in3 run_in
+ VCC_RAIL VDD_RAIL VSS

* The supplies are not named VCC and VDD, because ngspice replaces a node named like a
* parameter from the 100th node of an instance line on, and the dco instance has 107.

* bias
xbias vbn VCC_RAIL VSS bias_ptat

* oscillator
xdco ckv_p ckv_n
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15
+ band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30
+ trim0 trim1 trim2
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14 msb15
+ msb16 msb17 msb18 msb19 msb20 msb21 msb22 msb23 msb24 msb25 msb26 msb27 msb28 msb29 msb30 msb31
+ msb32 msb33 msb34 msb35 msb36 msb37 msb38 msb39 msb40 msb41 msb42 msb43 msb44 msb45 msb46 msb47
+ msb48 msb49 msb50 msb51 msb52 msb53 msb54 msb55 msb56 msb57 msb58 msb59 msb60 msb61 msb62
+ lsb0 lsb1 lsb2 lsb3
+ vbn VCC_RAIL VDD_RAIL VSS dco

* divider
xdiv ckv_p ckv_n ref_clk p_in0 p_in1 p_in2 p_in3 run_in div_out vbn VCC_RAIL VDD_RAIL VSS divider

* detector
xdet ref_in div_out ref_clk early VDD_RAIL VSS detector

* output buffer
xbuf ckv_p ckv_n clk_out_p clk_out_n vbn VCC_RAIL VSS out_buffer

* wire loads at 0.17 fF/um
* 100 um of ckv from the ring to the divider and the buffer
cwire_ckv_p ckv_p VSS 17f
cwire_ckv_n ckv_n VSS 17f
* 100 um of div_out from the divider to the detector
cwire_div_out div_out VSS 17f
* 150 um of ref_clk from the detector to the retiming flop
cwire_ref_clk ref_clk VSS 25.5f
* 300 um of vbn from the bias to the blocks
cwire_vbn vbn VSS 51f

.ends pll_analog
