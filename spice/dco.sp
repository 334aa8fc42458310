* DCO with band array and fine DAC

.subckt dco ckv_p ckv_n
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15
+ band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30
+ trim0 trim1 trim2
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14 msb15
+ msb16 msb17 msb18 msb19 msb20 msb21 msb22 msb23 msb24 msb25 msb26 msb27 msb28 msb29 msb30 msb31
+ msb32 msb33 msb34 msb35 msb36 msb37 msb38 msb39 msb40 msb41 msb42 msb43 msb44 msb45 msb46 msb47
+ msb48 msb49 msb50 msb51 msb52 msb53 msb54 msb55 msb56 msb57 msb58 msb59 msb60 msb61 msb62
+ lsb0 lsb1 lsb2 lsb3 vbn VCC VDD VSS

* Ring core
xcore ckv_p ckv_n tail VCC VSS dco_core

* Band array
xcoarse
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15
+ band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30
+ trim0 trim1 trim2 vbn tail VCC VDD VSS dco_coarse

* Fine DAC
xfine
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14 msb15
+ msb16 msb17 msb18 msb19 msb20 msb21 msb22 msb23 msb24 msb25 msb26 msb27 msb28 msb29 msb30 msb31
+ msb32 msb33 msb34 msb35 msb36 msb37 msb38 msb39 msb40 msb41 msb42 msb43 msb44 msb45 msb46 msb47
+ msb48 msb49 msb50 msb51 msb52 msb53 msb54 msb55 msb56 msb57 msb58 msb59 msb60 msb61 msb62
+ lsb0 lsb1 lsb2 lsb3 vbn tail VCC VDD VSS dco_fine

* Route between the drawn cells
* The cells are extracted one by one, so the tail route that joins them is estimated here.
cwire_tail tail VSS 18f ; 100 um of Metal3 at 0.183 fF/um from the arrays to the core

.ends dco
