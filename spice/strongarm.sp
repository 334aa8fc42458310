* StrongARM comparator

.subckt strongarm clk in_p in_n out_p out_n VDD VSS

* delay the clock
* four stages match the div_out path through the window latch
xnck1 ck1 clk VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpck1 ck1 clk VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnck2 ck2 ck1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpck2 ck2 ck1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* third stage width trims the decision onto the ref_clk edge, 0.1 um moves it about 2 ps
* The slow and fast corners lie about 6 ps apart, and this width puts them on either side of zero.
xnck3 ck3 ck2 VSS VSS sg13_lv_nmos w=1.05u l=0.13u as=0.357p ad=0.357p ps=2.78u pd=2.78u
xpck3 ck3 ck2 VDD VDD sg13_lv_pmos w=2.1u l=0.13u as=0.714p ad=0.714p ps=4.88u pd=4.88u
* last stage drives the tail and four precharge devices
xnck4 ck ck3 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpck4 ck ck3 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* switch the tail
* wide for a fast start of the evaluation
xntail tail ck VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sense the window
* gates sit near mid-rail at the decision, width gives the gain
xninp node_p in_p tail VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xninn node_n in_n tail VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* add bleed paths
* When the inputs swap during evaluation, the side that lost its input device has no path to ground and the
* outputs can hang near mid-rail for a nanosecond. These keep both sides discharging so regeneration completes,
* and at a seventh of the input width they leave the decision to the inputs.
xnbp node_p VDD tail VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnbn node_n VDD tail VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* regenerate
* half the input width, so the outputs stay lightly loaded
xnlp out_n out_p node_p VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnln out_p out_n node_n VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xplp out_n out_p VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpln out_p out_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge the nodes
* small, they have half a reference period to restore the nodes
xprop out_p ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpron out_n ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xprnp node_p ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xprnn node_n ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends strongarm
