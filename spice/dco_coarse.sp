* DCO coarse band array

* Band unit
* One unit is about 6.8 uA from vbn through 73 um of rppd, one band step of the ring.
* The switch sits at the bottom so that the npn collector stays on tail and every lv
* device stays under 1.3 V.
.subckt dco_coarse_unit tail vbn gate VSS
xq tail vbn emitter VSS npn13G2 Nx=1 ; one emitter, 0.26 V across the rppd
xr emitter drain VSS rppd w=0.5u l=73u ; 146 squares, about 37 kohm
xm drain gate VSS VSS sg13_lv_nmos w=1u l=0.13u ; about 1 kohm on, 5 mV drop
.ends dco_coarse_unit

* Eight-unit group
.subckt dco_coarse_group8 tail vbn gate VSS
xq tail vbn emitter VSS npn13G2 Nx=8 ; eight units
xr emitter drain VSS rppd w=4u l=73u ; eight unit widths
xm drain gate VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; eight unit switches
.ends dco_coarse_group8

* Four-unit group
.subckt dco_coarse_group4 tail vbn gate VSS
xq tail vbn emitter VSS npn13G2 Nx=4 ; four units
xr emitter drain VSS rppd w=2u l=73u ; four unit widths
xm drain gate VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; four unit switches
.ends dco_coarse_group4

.subckt dco_coarse
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15
+ band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30
+ trim0 trim1 trim2 vbn tail VCC VDD VSS

* Base current
* Twenty-four units are always on, so the lowest code keeps tail under 1.25 V at the fast
* corner. Their switches are tied to VDD so that they see the same drop as a switched unit.
xbase0 tail vbn VDD VSS dco_coarse_group8
xbase1 tail vbn VDD VSS dco_coarse_group8
xbase2 tail vbn VDD VSS dco_coarse_group8

* Range trim
* Binary steps of four, eight and sixteen units re-centre the range without a redesign.
xtrim0 tail vbn trim0 VSS dco_coarse_group4
xtrim1 tail vbn trim1 VSS dco_coarse_group8
xtrim2_0 tail vbn trim2 VSS dco_coarse_group8
xtrim2_1 tail vbn trim2 VSS dco_coarse_group8

* Band units
xband0 tail vbn band0 VSS dco_coarse_unit
xband1 tail vbn band1 VSS dco_coarse_unit
xband2 tail vbn band2 VSS dco_coarse_unit
xband3 tail vbn band3 VSS dco_coarse_unit
xband4 tail vbn band4 VSS dco_coarse_unit
xband5 tail vbn band5 VSS dco_coarse_unit
xband6 tail vbn band6 VSS dco_coarse_unit
xband7 tail vbn band7 VSS dco_coarse_unit
xband8 tail vbn band8 VSS dco_coarse_unit
xband9 tail vbn band9 VSS dco_coarse_unit
xband10 tail vbn band10 VSS dco_coarse_unit
xband11 tail vbn band11 VSS dco_coarse_unit
xband12 tail vbn band12 VSS dco_coarse_unit
xband13 tail vbn band13 VSS dco_coarse_unit
xband14 tail vbn band14 VSS dco_coarse_unit
xband15 tail vbn band15 VSS dco_coarse_unit
xband16 tail vbn band16 VSS dco_coarse_unit
xband17 tail vbn band17 VSS dco_coarse_unit
xband18 tail vbn band18 VSS dco_coarse_unit
xband19 tail vbn band19 VSS dco_coarse_unit
xband20 tail vbn band20 VSS dco_coarse_unit
xband21 tail vbn band21 VSS dco_coarse_unit
xband22 tail vbn band22 VSS dco_coarse_unit
xband23 tail vbn band23 VSS dco_coarse_unit
xband24 tail vbn band24 VSS dco_coarse_unit
xband25 tail vbn band25 VSS dco_coarse_unit
xband26 tail vbn band26 VSS dco_coarse_unit
xband27 tail vbn band27 VSS dco_coarse_unit
xband28 tail vbn band28 VSS dco_coarse_unit
xband29 tail vbn band29 VSS dco_coarse_unit
xband30 tail vbn band30 VSS dco_coarse_unit
.ends dco_coarse
