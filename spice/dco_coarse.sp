* DCO coarse band array
.subckt dco_coarse band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30 trim0 trim1 trim2 vbn tail VCC VDD VSS

* Base current
* Sixteen units are always on. Their switches are tied to VDD so that every cell sees
* the same drop as a switched one.
xqbase0 tail vbn base0_deg VSS npn13G2 Nx=8 ; eight units
xrbase0 base0_deg base0_sw VSS rppd w=4u l=73u ; eight unit widths
xmbase0 base0_sw VDD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; eight unit switches
xqbase1 tail vbn base1_deg VSS npn13G2 Nx=8 ; eight units
xrbase1 base1_deg base1_sw VSS rppd w=4u l=73u ; eight unit widths
xmbase1 base1_sw VDD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; eight unit switches

* Range trim
* Binary steps of four, eight and sixteen units re-centre the range without a redesign.
xqtrim0 tail vbn trim0_deg VSS npn13G2 Nx=4 ; 4 units
xrtrim0 trim0_deg trim0_sw VSS rppd w=2u l=73u ; 4 unit widths
xmtrim0 trim0_sw trim0 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; 4 unit switches
xqtrim1 tail vbn trim1_deg VSS npn13G2 Nx=8 ; 8 units
xrtrim1 trim1_deg trim1_sw VSS rppd w=4u l=73u ; 8 unit widths
xmtrim1 trim1_sw trim1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; 8 unit switches
xqtrim2_0 tail vbn trim2_0_deg VSS npn13G2 Nx=8 ; 8 units
xrtrim2_0 trim2_0_deg trim2_0_sw VSS rppd w=4u l=73u ; 8 unit widths
xmtrim2_0 trim2_0_sw trim2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; 8 unit switches
xqtrim2_1 tail vbn trim2_1_deg VSS npn13G2 Nx=8 ; 8 units
xrtrim2_1 trim2_1_deg trim2_1_sw VSS rppd w=4u l=73u ; 8 unit widths
xmtrim2_1 trim2_1_sw trim2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; 8 unit switches

* Band units
* One unit is about 6.8 uA from vbn through 73 um of rppd, one band step of the ring.
* The switch at the bottom leaves the npn collector on tail and keeps every lv device
* under 1.3 V.
xqband0 tail vbn band0_deg VSS npn13G2 Nx=1 ; unit, 0.26 V across the rppd
xrband0 band0_deg band0_sw VSS rppd w=0.5u l=73u ; 146 squares, about 37 kohm
xmband0 band0_sw band0 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 kohm on, 7 mV drop
xqband1 tail vbn band1_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband1 band1_deg band1_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband1 band1_sw band1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband2 tail vbn band2_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband2 band2_deg band2_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband2 band2_sw band2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband3 tail vbn band3_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband3 band3_deg band3_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband3 band3_sw band3 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband4 tail vbn band4_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband4 band4_deg band4_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband4 band4_sw band4 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband5 tail vbn band5_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband5 band5_deg band5_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband5 band5_sw band5 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband6 tail vbn band6_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband6 band6_deg band6_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband6 band6_sw band6 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband7 tail vbn band7_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband7 band7_deg band7_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband7 band7_sw band7 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband8 tail vbn band8_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband8 band8_deg band8_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband8 band8_sw band8 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband9 tail vbn band9_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband9 band9_deg band9_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband9 band9_sw band9 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband10 tail vbn band10_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband10 band10_deg band10_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband10 band10_sw band10 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband11 tail vbn band11_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband11 band11_deg band11_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband11 band11_sw band11 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband12 tail vbn band12_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband12 band12_deg band12_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband12 band12_sw band12 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband13 tail vbn band13_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband13 band13_deg band13_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband13 band13_sw band13 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband14 tail vbn band14_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband14 band14_deg band14_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband14 band14_sw band14 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband15 tail vbn band15_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband15 band15_deg band15_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband15 band15_sw band15 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband16 tail vbn band16_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband16 band16_deg band16_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband16 band16_sw band16 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband17 tail vbn band17_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband17 band17_deg band17_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband17 band17_sw band17 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband18 tail vbn band18_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband18 band18_deg band18_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband18 band18_sw band18 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband19 tail vbn band19_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband19 band19_deg band19_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband19 band19_sw band19 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband20 tail vbn band20_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband20 band20_deg band20_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband20 band20_sw band20 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband21 tail vbn band21_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband21 band21_deg band21_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband21 band21_sw band21 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband22 tail vbn band22_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband22 band22_deg band22_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband22 band22_sw band22 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband23 tail vbn band23_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband23 band23_deg band23_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband23 band23_sw band23 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband24 tail vbn band24_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband24 band24_deg band24_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband24 band24_sw band24 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband25 tail vbn band25_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband25 band25_deg band25_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband25 band25_sw band25 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband26 tail vbn band26_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband26 band26_deg band26_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband26 band26_sw band26 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband27 tail vbn band27_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband27 band27_deg band27_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband27 band27_sw band27 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband28 tail vbn band28_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband28 band28_deg band28_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband28 band28_sw band28 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband29 tail vbn band29_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband29 band29_deg band29_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband29 band29_sw band29 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
xqband30 tail vbn band30_deg VSS npn13G2 Nx=1 ; matches xqband0
xrband30 band30_deg band30_sw VSS rppd w=0.5u l=73u ; matches xrband0
xmband30 band30_sw band30 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmband0
.ends dco_coarse
