* Reference input buffer

.subckt ref_buffer in out VDD VSS

* invert the input
* about 4 fF on the 50 ohm line, sized to drive the output stage at fan-out four
xn1 mid in VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 mid in VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* drive ref_clk
* drives about 40 fF of ref_clk (detector, retiming flop, logic and wire) with 20 to 80 % edges near 40 ps
xn2 out mid VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2 out mid VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends ref_buffer
