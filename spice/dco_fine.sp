* DCO fine DAC

* Steering cell
* The code drives the tail switch and its inverse drives the dump switch, so both gates
* swing between 0 and VDD and mid sits at the same level whichever side conducts. A code
* edge then draws no mid charge from tail, which would make the ring's phase step depend
* on the direction of the code change. The switches are thick-oxide devices, because
* xmon's drain sits on tail (up to 1.3 V over the corners and bands) and no lv device may
* see that against its bulk or an off gate. Each source unit is 3/1024 of a coarse unit,
* about 20 nA, in weak inversion.
.subckt fine_cell code mid fine_gate tail VDD VSS units=16
xmsource mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u m={units} ; source units as in the diode
xmon tail code mid VSS sg13_hv_nmos w=0.3u l=1u ; minimum width, 1 um long so that mid hardly follows tail
xmoff VDD code_n mid VSS sg13_hv_nmos w=0.3u l=1u ; matches xmon, so that mid does not move at a code edge
xminvn code_n code VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum, drives one switch gate
xminvp code_n code VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; twice xminvn for even edges
.ends fine_cell

* Diode cell
* A source strip under a tail switch held on, so that the diode's drain sits at the mid
* level of an on cell and its current matches a cell source at the same Vds.
.subckt fine_diode_cell drain fine_gate VDD VSS
xmsource mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u m=16 ; an MSB cell's source
xmon drain VDD mid VSS sg13_hv_nmos w=0.3u l=1u ; an MSB cell's tail switch
.ends fine_diode_cell

.subckt dco_fine
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14 msb15
+ msb16 msb17 msb18 msb19 msb20 msb21 msb22 msb23 msb24 msb25 msb26 msb27 msb28 msb29 msb30 msb31
+ msb32 msb33 msb34 msb35 msb36 msb37 msb38 msb39 msb40 msb41 msb42 msb43 msb44 msb45 msb46 msb47
+ msb48 msb49 msb50 msb51 msb52 msb53 msb54 msb55 msb56 msb57 msb58 msb59 msb60 msb61 msb62
+ lsb0 lsb1 lsb2 lsb3 vbn tail VCC VDD VSS

* Reference current
* The reference is a coarse unit cell, so the fine range tracks the band step. Three
* quarters of it reaches the nmos diode of 256 source units, so one LSB is 3/1024 of a
* coarse unit and the full scale of 1023 LSB is three coarse units.
xqref ref_low vbn ref_deg VSS npn13G2 Nx=1 ; same cell as a coarse unit
xqrefdrop ref_col ref_col ref_low VSS npn13G2 Nx=1 ; diode, keeps xqref under 1.6 V of Vce
xrref ref_deg ref_sw VSS rppd w=0.5u l=73u ; same as a coarse unit
xmrefsw ref_sw VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ; same as a coarse switch
xmpref ref_col ref_col VCC VCC sg13_lv_pmos w=2u l=2u m=4 ; 4 units, long for matching
xmpcopy copy_top ref_col VCC VCC sg13_lv_pmos w=2u l=2u m=3 ; 3 of 4 units for a full scale of three coarse units

* Level shift
* One diode keeps xmpcopy under 1.3 V of Vsd.
xqdrop copy_top copy_top diode_drain VSS npn13G2 Nx=1 ; 5 uA diode

* Source gate
* The diode is closed through a follower, so its drain sits one Vbe above fine_gate. The
* follower holds fine_gate at about 400 ohm, because every code edge couples charge into
* it through the cell sources' Cgd and a plain diode would take microseconds to recover.
* Sixteen diode cells of 16 units make the diode of 256 source units.
xdiode0 diode_drain fine_gate VDD VSS fine_diode_cell
xdiode1 diode_drain fine_gate VDD VSS fine_diode_cell
xdiode2 diode_drain fine_gate VDD VSS fine_diode_cell
xdiode3 diode_drain fine_gate VDD VSS fine_diode_cell
xdiode4 diode_drain fine_gate VDD VSS fine_diode_cell
xdiode5 diode_drain fine_gate VDD VSS fine_diode_cell
xdiode6 diode_drain fine_gate VDD VSS fine_diode_cell
xdiode7 diode_drain fine_gate VDD VSS fine_diode_cell
xdiode8 diode_drain fine_gate VDD VSS fine_diode_cell
xdiode9 diode_drain fine_gate VDD VSS fine_diode_cell
xdiode10 diode_drain fine_gate VDD VSS fine_diode_cell
xdiode11 diode_drain fine_gate VDD VSS fine_diode_cell
xdiode12 diode_drain fine_gate VDD VSS fine_diode_cell
xdiode13 diode_drain fine_gate VDD VSS fine_diode_cell
xdiode14 diode_drain fine_gate VDD VSS fine_diode_cell
xdiode15 diode_drain fine_gate VDD VSS fine_diode_cell
* The follower collector sits on VDD, because at VCC its Vce of 2.3 V would add an
* avalanche base current of microamps to the diode current.
xqgate VDD diode_drain fine_gate VSS npn13G2 Nx=1 ; gate follower
xrgate fine_gate VSS VSS rppd w=0.5u l=6.5u ; about 3.5 kohm and 50 uA, so that the follower base current stays under 3% of the diode current
xccomp diode_drain VSS cap_cmim w=18u l=18u ; 0.5 pF, dominant pole of the diode loop

* Binary LSB cells
xlsb0 lsb0 lsb0_mid fine_gate tail VDD VSS fine_cell units=1
xlsb1 lsb1 lsb1_mid fine_gate tail VDD VSS fine_cell units=2
xlsb2 lsb2 lsb2_mid fine_gate tail VDD VSS fine_cell units=4
xlsb3 lsb3 lsb3_mid fine_gate tail VDD VSS fine_cell units=8

* Unary MSB cells
xmsb0 msb0 msb0_mid fine_gate tail VDD VSS fine_cell
xmsb1 msb1 msb1_mid fine_gate tail VDD VSS fine_cell
xmsb2 msb2 msb2_mid fine_gate tail VDD VSS fine_cell
xmsb3 msb3 msb3_mid fine_gate tail VDD VSS fine_cell
xmsb4 msb4 msb4_mid fine_gate tail VDD VSS fine_cell
xmsb5 msb5 msb5_mid fine_gate tail VDD VSS fine_cell
xmsb6 msb6 msb6_mid fine_gate tail VDD VSS fine_cell
xmsb7 msb7 msb7_mid fine_gate tail VDD VSS fine_cell
xmsb8 msb8 msb8_mid fine_gate tail VDD VSS fine_cell
xmsb9 msb9 msb9_mid fine_gate tail VDD VSS fine_cell
xmsb10 msb10 msb10_mid fine_gate tail VDD VSS fine_cell
xmsb11 msb11 msb11_mid fine_gate tail VDD VSS fine_cell
xmsb12 msb12 msb12_mid fine_gate tail VDD VSS fine_cell
xmsb13 msb13 msb13_mid fine_gate tail VDD VSS fine_cell
xmsb14 msb14 msb14_mid fine_gate tail VDD VSS fine_cell
xmsb15 msb15 msb15_mid fine_gate tail VDD VSS fine_cell
xmsb16 msb16 msb16_mid fine_gate tail VDD VSS fine_cell
xmsb17 msb17 msb17_mid fine_gate tail VDD VSS fine_cell
xmsb18 msb18 msb18_mid fine_gate tail VDD VSS fine_cell
xmsb19 msb19 msb19_mid fine_gate tail VDD VSS fine_cell
xmsb20 msb20 msb20_mid fine_gate tail VDD VSS fine_cell
xmsb21 msb21 msb21_mid fine_gate tail VDD VSS fine_cell
xmsb22 msb22 msb22_mid fine_gate tail VDD VSS fine_cell
xmsb23 msb23 msb23_mid fine_gate tail VDD VSS fine_cell
xmsb24 msb24 msb24_mid fine_gate tail VDD VSS fine_cell
xmsb25 msb25 msb25_mid fine_gate tail VDD VSS fine_cell
xmsb26 msb26 msb26_mid fine_gate tail VDD VSS fine_cell
xmsb27 msb27 msb27_mid fine_gate tail VDD VSS fine_cell
xmsb28 msb28 msb28_mid fine_gate tail VDD VSS fine_cell
xmsb29 msb29 msb29_mid fine_gate tail VDD VSS fine_cell
xmsb30 msb30 msb30_mid fine_gate tail VDD VSS fine_cell
xmsb31 msb31 msb31_mid fine_gate tail VDD VSS fine_cell
xmsb32 msb32 msb32_mid fine_gate tail VDD VSS fine_cell
xmsb33 msb33 msb33_mid fine_gate tail VDD VSS fine_cell
xmsb34 msb34 msb34_mid fine_gate tail VDD VSS fine_cell
xmsb35 msb35 msb35_mid fine_gate tail VDD VSS fine_cell
xmsb36 msb36 msb36_mid fine_gate tail VDD VSS fine_cell
xmsb37 msb37 msb37_mid fine_gate tail VDD VSS fine_cell
xmsb38 msb38 msb38_mid fine_gate tail VDD VSS fine_cell
xmsb39 msb39 msb39_mid fine_gate tail VDD VSS fine_cell
xmsb40 msb40 msb40_mid fine_gate tail VDD VSS fine_cell
xmsb41 msb41 msb41_mid fine_gate tail VDD VSS fine_cell
xmsb42 msb42 msb42_mid fine_gate tail VDD VSS fine_cell
xmsb43 msb43 msb43_mid fine_gate tail VDD VSS fine_cell
xmsb44 msb44 msb44_mid fine_gate tail VDD VSS fine_cell
xmsb45 msb45 msb45_mid fine_gate tail VDD VSS fine_cell
xmsb46 msb46 msb46_mid fine_gate tail VDD VSS fine_cell
xmsb47 msb47 msb47_mid fine_gate tail VDD VSS fine_cell
xmsb48 msb48 msb48_mid fine_gate tail VDD VSS fine_cell
xmsb49 msb49 msb49_mid fine_gate tail VDD VSS fine_cell
xmsb50 msb50 msb50_mid fine_gate tail VDD VSS fine_cell
xmsb51 msb51 msb51_mid fine_gate tail VDD VSS fine_cell
xmsb52 msb52 msb52_mid fine_gate tail VDD VSS fine_cell
xmsb53 msb53 msb53_mid fine_gate tail VDD VSS fine_cell
xmsb54 msb54 msb54_mid fine_gate tail VDD VSS fine_cell
xmsb55 msb55 msb55_mid fine_gate tail VDD VSS fine_cell
xmsb56 msb56 msb56_mid fine_gate tail VDD VSS fine_cell
xmsb57 msb57 msb57_mid fine_gate tail VDD VSS fine_cell
xmsb58 msb58 msb58_mid fine_gate tail VDD VSS fine_cell
xmsb59 msb59 msb59_mid fine_gate tail VDD VSS fine_cell
xmsb60 msb60 msb60_mid fine_gate tail VDD VSS fine_cell
xmsb61 msb61 msb61_mid fine_gate tail VDD VSS fine_cell
xmsb62 msb62 msb62_mid fine_gate tail VDD VSS fine_cell
.ends dco_fine
