* CML to CMOS converter

.subckt cml_to_cmos in_p in_n out vbn VCC VDD VSS

* Self-heating is off in every npn13G2, as in the CML cells. None dissipates more than 50 uW.

* followers down to the CMOS input range
* unit devices, one VBE puts the pair gates near 0.7 to 1.0 V inside the 1.2 V domain
xqfollowp follow_top in_p level_p VSS npn13G2 Nx=1 selft=0
xqfollown follow_top in_n level_n VSS npn13G2 Nx=1 selft=0
* unit device as a diode, its VBE of drop keeps the follower VCE near 1.1 V instead of 1.9 V
xqdrop VCC VCC follow_top VSS npn13G2 Nx=1 selft=0
* 17 kohm from vbn sets about 15 uA, enough for a few femtofarads of gate at 550 MHz
xqsinkp level_p vbn sink_p VSS npn13G2 Nx=1 selft=0
xqsinkn level_n vbn sink_n VSS npn13G2 Nx=1 selft=0
xrsinkp sink_p VSS VSS rppd w=0.5u l=32u
xrsinkn sink_n VSS VSS rppd w=0.5u l=32u

* comparator with mirror load
* 2 um pair steers fully on the 300 mV input swing and keeps VGS low at the doubled tail current
xnpairp mirror level_p common VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnpairn compare level_n common VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mirror at 2 um and twice the minimum length for a steady 40 uA ratio
xpmirror mirror mirror VDD VDD sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpcompare compare mirror VDD VDD sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 5 kohm tail
* The pair sources sit only 0.1 V to 0.27 V above VSS at the slow corner, where 10 kohm left at most 27 uA
* and the comparator took 250 ps of the loop from cell 3 back to its modulus input.
xrtail common VSS VSS rppd w=0.5u l=9.5u

* output buffer
* first inverter at 0.6/1.2 um, half the second, to shorten the same loop
xnbuf1 compare_b compare VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbuf1 compare_b compare VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* second inverter drives the clock tree of the CMOS cell
xnbuf2 out compare_b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbuf2 out compare_b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends cml_to_cmos
