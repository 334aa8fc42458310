* CMOS to CML level shifter

.subckt cmos_to_cml in out_p out_n vbn VCC VDD VSS

* Self-heating is off in every npn13G2, as in the CML cells. None dissipates more than 50 uW.

* complement of the input
* minimum inverter, it only drives one steering gate
xninv in_b in VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpinv in_b in VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* steering pair
* 2 um keeps VGS near 0.55 V at 20 uA, so the tail source keeps 0.4 V across it
xnsteerp cascode_n in tail VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnsteern cascode_p in_b tail VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bleeders
* An idle cascode would let its emitter drift up to the bias, so a small current holds it one VBE below.
* The gates sit on vbn, which is steady while VDD ramps. With the gates on VDD the ramp coupled both
* emitters up to 3.1 V, far over the 1.3 V allowed across the steering drain.
* 0.15/8 um on vbn carries 1.8 uA at typ and 1.2 to 2.7 uA over the corners, as the 0.15/14 um did on VDD
xnbleedp cascode_p vbn VSS VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnbleedn cascode_n vbn VSS VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* tail source
* unit device at a fifth of a unit, enough for a level that changes once a division
xqtail tail vbn tail_e VSS npn13G2 Nx=1 selft=0
* 11.7 kohm sets about 20 uA from vbn
xrtail tail_e VSS VSS rppd w=0.5u l=22u
* Both steering gates are low for an inverter delay after in falls, and the tail then pulled its own
* collector down into deep saturation (0.73 V base-collector at the fast_hot_low crossing).
* 37 fF holds the tail node through that gap.
xctail tail VSS cap_cmim w=5u l=5u

* cascodes
* They take the 2.5 V domain off the steering drains and hold every VCE under 1.6 V. Unit devices.
xqcascp out_p cascode_bias cascode_p VSS npn13G2 Nx=1 selft=0
xqcascn out_n cascode_bias cascode_n VSS npn13G2 Nx=1 selft=0

* loads
* 17.5 kohm gives a 350 mV swing at 20 uA, high level at VCC as in the CML cells
xrloadp VCC out_p VSS rppd w=0.5u l=33.5u
xrloadn VCC out_n VSS rppd w=0.5u l=33.5u

* cascode bias, two VBE and 0.26 V above VSS
* An idle cascode emitter then sits near 1.1 V, which keeps its VCE under 1.6 V at the highest VCC and
* the drain of the idle steering transistor under 1.3 V.
* 78 kohm feeds about 10 uA from VCC
xrbias VCC cascode_bias VSS rppd w=0.5u l=149u
* 26 kohm adds 0.26 V at 10 uA
xrstep cascode_bias diode_top VSS rppd w=0.5u l=50u
* unit devices as diodes
xqdiodeh diode_top diode_top diode_mid VSS npn13G2 Nx=1 selft=0
xqdiodel diode_mid diode_mid VSS VSS npn13G2 Nx=1 selft=0

.ends cmos_to_cml
