* DCO fine DAC
.subckt dco_fine msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14 msb15 msb16 msb17 msb18 msb19 msb20 msb21 msb22 msb23 msb24 msb25 msb26 msb27 msb28 msb29 msb30 msb31 msb32 msb33 msb34 msb35 msb36 msb37 msb38 msb39 msb40 msb41 msb42 msb43 msb44 msb45 msb46 msb47 msb48 msb49 msb50 msb51 msb52 msb53 msb54 msb55 msb56 msb57 msb58 msb59 msb60 msb61 msb62 lsb0 lsb1 lsb2 lsb3 vbn tail VCC VDD VSS

* Reference current
* The reference is a coarse unit cell, so the full scale of 1023 LSB tracks three coarse
* units: 5/6 of it reaches the nmos diode of 256 source units.
xqref ref_low vbn ref_deg VSS npn13G2 Nx=1 ; same cell as a coarse unit
xqrefdrop ref_col ref_col ref_low VSS npn13G2 Nx=1 ; diode, keeps xqref under 1.6 V of Vce
xrref ref_deg ref_sw VSS rppd w=0.5u l=73u ; same as a coarse unit
xmrefsw ref_sw VDD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as a coarse switch
xmpref ref_col ref_col VCC VCC sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=6 ; 6 units, long for matching
xmpcopy copy_top ref_col VCC VCC sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=5 ; 5 of 6 units

* Level shift
* One diode keeps xmpcopy under 1.3 V of Vsd.
xqdrop copy_top copy_top diode_drain VSS npn13G2 Nx=1 ; 5 uA diode

* Source gate
* The diode is closed through a follower, so its drain sits one Vbe above fine_gate,
* close to the Vds of a cell source. The follower holds fine_gate at about 130 ohm,
* because every code edge couples charge into it through the cell sources' Cgd and a
* plain diode of 1 uA would take microseconds to recover.
xmdiode diode_drain fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=256 ; 256 source units, so the follower base current is 4% of the diode current
* The follower collector sits on VDD, because at VCC its Vce of 2.3 V would add an
* avalanche base current of microamps to the diode current.
xqgate VDD diode_drain fine_gate VSS npn13G2 Nx=1 ; gate follower
xrgate fine_gate VSS VSS rppd w=2u l=6.5u ; 0.9 kohm, about 200 uA through the follower
xccomp diode_drain VSS cap_cmim w=18u l=18u ; 0.5 pF, dominant pole of the diode loop

* Binary LSB cells
* Each source unit is 3/1024 of a coarse unit, about 20 nA, near moderate inversion.
* A code low steers the cell into VDD through the dump device, whose gate sits on vbn,
* about 0.2 V under a code high. The cell's mid node then moves by that 0.2 V only,
* so a code edge couples little charge into fine_gate and the source never stops.
* Minimum switches keep the mid node small, because only the cell current slews it.
xmlsb0 lsb0_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u ; 1 source unit
xmlsb0on tail lsb0 lsb0_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum steering switch
xmlsb0off VDD vbn lsb0_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmlsb0on
xmlsb1 lsb1_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=2 ; 2 source units
xmlsb1on tail lsb1 lsb1_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum steering switch
xmlsb1off VDD vbn lsb1_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmlsb1on
xmlsb2 lsb2_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=4 ; 4 source units
xmlsb2on tail lsb2 lsb2_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum steering switch
xmlsb2off VDD vbn lsb2_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmlsb2on
xmlsb3 lsb3_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8 ; 8 source units
xmlsb3on tail lsb3 lsb3_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum steering switch
xmlsb3off VDD vbn lsb3_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmlsb3on

* Unary MSB cells
xmmsb0 msb0_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; sixteen source units
xmmsb0on tail msb0 msb0_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum steering switch
xmmsb0off VDD vbn msb0_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb1 msb1_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb1on tail msb1 msb1_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb1off VDD vbn msb1_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb2 msb2_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb2on tail msb2 msb2_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb2off VDD vbn msb2_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb3 msb3_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb3on tail msb3 msb3_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb3off VDD vbn msb3_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb4 msb4_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb4on tail msb4 msb4_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb4off VDD vbn msb4_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb5 msb5_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb5on tail msb5 msb5_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb5off VDD vbn msb5_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb6 msb6_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb6on tail msb6 msb6_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb6off VDD vbn msb6_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb7 msb7_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb7on tail msb7 msb7_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb7off VDD vbn msb7_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb8 msb8_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb8on tail msb8 msb8_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb8off VDD vbn msb8_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb9 msb9_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb9on tail msb9 msb9_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb9off VDD vbn msb9_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb10 msb10_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb10on tail msb10 msb10_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb10off VDD vbn msb10_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb11 msb11_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb11on tail msb11 msb11_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb11off VDD vbn msb11_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb12 msb12_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb12on tail msb12 msb12_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb12off VDD vbn msb12_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb13 msb13_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb13on tail msb13 msb13_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb13off VDD vbn msb13_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb14 msb14_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb14on tail msb14 msb14_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb14off VDD vbn msb14_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb15 msb15_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb15on tail msb15 msb15_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb15off VDD vbn msb15_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb16 msb16_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb16on tail msb16 msb16_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb16off VDD vbn msb16_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb17 msb17_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb17on tail msb17 msb17_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb17off VDD vbn msb17_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb18 msb18_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb18on tail msb18 msb18_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb18off VDD vbn msb18_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb19 msb19_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb19on tail msb19 msb19_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb19off VDD vbn msb19_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb20 msb20_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb20on tail msb20 msb20_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb20off VDD vbn msb20_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb21 msb21_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb21on tail msb21 msb21_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb21off VDD vbn msb21_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb22 msb22_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb22on tail msb22 msb22_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb22off VDD vbn msb22_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb23 msb23_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb23on tail msb23 msb23_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb23off VDD vbn msb23_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb24 msb24_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb24on tail msb24 msb24_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb24off VDD vbn msb24_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb25 msb25_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb25on tail msb25 msb25_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb25off VDD vbn msb25_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb26 msb26_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb26on tail msb26 msb26_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb26off VDD vbn msb26_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb27 msb27_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb27on tail msb27 msb27_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb27off VDD vbn msb27_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb28 msb28_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb28on tail msb28 msb28_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb28off VDD vbn msb28_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb29 msb29_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb29on tail msb29 msb29_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb29off VDD vbn msb29_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb30 msb30_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb30on tail msb30 msb30_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb30off VDD vbn msb30_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb31 msb31_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb31on tail msb31 msb31_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb31off VDD vbn msb31_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb32 msb32_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb32on tail msb32 msb32_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb32off VDD vbn msb32_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb33 msb33_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb33on tail msb33 msb33_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb33off VDD vbn msb33_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb34 msb34_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb34on tail msb34 msb34_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb34off VDD vbn msb34_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb35 msb35_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb35on tail msb35 msb35_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb35off VDD vbn msb35_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb36 msb36_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb36on tail msb36 msb36_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb36off VDD vbn msb36_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb37 msb37_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb37on tail msb37 msb37_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb37off VDD vbn msb37_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb38 msb38_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb38on tail msb38 msb38_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb38off VDD vbn msb38_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb39 msb39_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb39on tail msb39 msb39_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb39off VDD vbn msb39_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb40 msb40_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb40on tail msb40 msb40_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb40off VDD vbn msb40_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb41 msb41_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb41on tail msb41 msb41_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb41off VDD vbn msb41_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb42 msb42_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb42on tail msb42 msb42_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb42off VDD vbn msb42_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb43 msb43_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb43on tail msb43 msb43_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb43off VDD vbn msb43_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb44 msb44_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb44on tail msb44 msb44_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb44off VDD vbn msb44_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb45 msb45_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb45on tail msb45 msb45_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb45off VDD vbn msb45_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb46 msb46_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb46on tail msb46 msb46_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb46off VDD vbn msb46_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb47 msb47_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb47on tail msb47 msb47_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb47off VDD vbn msb47_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb48 msb48_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb48on tail msb48 msb48_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb48off VDD vbn msb48_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb49 msb49_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb49on tail msb49 msb49_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb49off VDD vbn msb49_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb50 msb50_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb50on tail msb50 msb50_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb50off VDD vbn msb50_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb51 msb51_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb51on tail msb51 msb51_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb51off VDD vbn msb51_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb52 msb52_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb52on tail msb52 msb52_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb52off VDD vbn msb52_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb53 msb53_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb53on tail msb53 msb53_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb53off VDD vbn msb53_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb54 msb54_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb54on tail msb54 msb54_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb54off VDD vbn msb54_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb55 msb55_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb55on tail msb55 msb55_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb55off VDD vbn msb55_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb56 msb56_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb56on tail msb56 msb56_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb56off VDD vbn msb56_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb57 msb57_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb57on tail msb57 msb57_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb57off VDD vbn msb57_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb58 msb58_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb58on tail msb58 msb58_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb58off VDD vbn msb58_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb59 msb59_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb59on tail msb59 msb59_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb59off VDD vbn msb59_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb60 msb60_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb60on tail msb60 msb60_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb60off VDD vbn msb60_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb61 msb61_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb61on tail msb61 msb61_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb61off VDD vbn msb61_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
xmmsb62 msb62_mid fine_gate VSS VSS sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=16 ; matches xmmsb0
xmmsb62on tail msb62 msb62_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0on
xmmsb62off VDD vbn msb62_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xmmsb0off
.ends dco_fine
