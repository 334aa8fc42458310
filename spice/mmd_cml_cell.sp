* CML 2/3 divider cell

.subckt mmd_cml_cell ck_p ck_n mi_p mi_n p_p p_n out_p out_n mo_p mo_n vbn VCC VSS scale=1

* scale multiplies every tail, load and follower current, one unit (about 110 uA) at scale=1.
* Self-heating is off in every device. None dissipates more than 0.25 mW, about 3 K at the model's
* 11 kK/W, and the thermal nodes would slow the divider bench by a quarter.

* reference, half a swing below VCC
* Both follower currents flow through a quarter of a load, so vref tracks the swing of the latches.
xrref VCC vref VSS rppd w=4u l={10.2u/scale}
* 54 fF keeps vref within 20 mV while the followers switch
xcref VCC vref cap_cmim w=6u l=6u

* prescaler master, transparent while ck is low, d = not (q or s)
* The gate inputs meet vref single-ended, so the gate sits inside the latch and the stack stays at two levels under 2.5 V.
* 2.7 kohm loads give 300 mV at one unit
xr1p VCC l1_p VSS rppd w=1u l={10.2u/scale}
xr1n VCC l1_n VSS rppd w=1u l={10.2u/scale}
* unit devices, the tail is one unit and far below the peak-fT current
xq1q l1_p q_p l1_track VSS npn13G2 Nx=1 selft=0
xq1s l1_p s_p l1_track VSS npn13G2 Nx=1 selft=0
xq1r l1_n vref l1_track VSS npn13G2 Nx=1 selft=0
xq1hp l1_n l1_p l1_hold VSS npn13G2 Nx=1 selft=0
xq1hn l1_p l1_n l1_hold VSS npn13G2 Nx=1 selft=0
xq1ct l1_track ck_n l1_tail VSS npn13G2 Nx=1 selft=0
xq1ch l1_hold ck_p l1_tail VSS npn13G2 Nx=1 selft=0
* unit source, 1.9 kohm at scale=1
xq1t l1_tail vbn l1_e VSS npn13G2 Nx=1 selft=0
xr1e l1_e VSS VSS rppd w=1u l={7u/scale}

* prescaler slave, transparent while ck is high
* same loads, devices and source as the master
xr2p VCC q_p VSS rppd w=1u l={10.2u/scale}
xr2n VCC q_n VSS rppd w=1u l={10.2u/scale}
xq2dp q_n l1_p q_track VSS npn13G2 Nx=1 selft=0
xq2dn q_p l1_n q_track VSS npn13G2 Nx=1 selft=0
xq2hp q_n q_p q_hold VSS npn13G2 Nx=1 selft=0
xq2hn q_p q_n q_hold VSS npn13G2 Nx=1 selft=0
xq2ct q_track ck_p q_tail VSS npn13G2 Nx=1 selft=0
xq2ch q_hold ck_n q_tail VSS npn13G2 Nx=1 selft=0
xq2t q_tail vbn q_e VSS npn13G2 Nx=1 selft=0
xr2e q_e VSS VSS rppd w=1u l={7u/scale}

* modulus latch, transparent while ck is low, d = mi and q
* Only mi_n and p_n reach the gates, so mi_p and p_p carry no load in this cell.
* same loads, devices and source as the master
xr3p VCC mo_p VSS rppd w=1u l={10.2u/scale}
xr3n VCC mo_n VSS rppd w=1u l={10.2u/scale}
xq3m mo_p mi_n mo_track VSS npn13G2 Nx=1 selft=0
xq3q mo_p q_n mo_track VSS npn13G2 Nx=1 selft=0
xq3r mo_n vref mo_track VSS npn13G2 Nx=1 selft=0
xq3hp mo_n mo_p mo_hold VSS npn13G2 Nx=1 selft=0
xq3hn mo_p mo_n mo_hold VSS npn13G2 Nx=1 selft=0
xq3ct mo_track ck_n mo_tail VSS npn13G2 Nx=1 selft=0
xq3ch mo_hold ck_p mo_tail VSS npn13G2 Nx=1 selft=0
xq3t mo_tail vbn mo_e VSS npn13G2 Nx=1 selft=0
xr3e mo_e VSS VSS rppd w=1u l={7u/scale}

* swallow latch, transparent while ck is high, d = mo and p
* same loads, devices and source as the master
xr4p VCC s_p VSS rppd w=1u l={10.2u/scale}
xr4n VCC s_n VSS rppd w=1u l={10.2u/scale}
xq4m s_p mo_n s_track VSS npn13G2 Nx=1 selft=0
xq4p s_p p_n s_track VSS npn13G2 Nx=1 selft=0
xq4r s_n vref s_track VSS npn13G2 Nx=1 selft=0
xq4hp s_n s_p s_hold VSS npn13G2 Nx=1 selft=0
xq4hn s_p s_n s_hold VSS npn13G2 Nx=1 selft=0
xq4ct s_track ck_p s_tail VSS npn13G2 Nx=1 selft=0
xq4ch s_hold ck_n s_tail VSS npn13G2 Nx=1 selft=0
xq4t s_tail vbn s_e VSS npn13G2 Nx=1 selft=0
xr4e s_e VSS VSS rppd w=1u l={7u/scale}

* output followers, one VBE down to the clock level of the next cell
* unit devices on unit sources, the same current as a tail
xqfp vref q_p out_p VSS npn13G2 Nx=1 selft=0
xqfn vref q_n out_n VSS npn13G2 Nx=1 selft=0
xqfpt fp_c vbn fp_e VSS npn13G2 Nx=1 selft=0
xqfnt fn_c vbn fn_e VSS npn13G2 Nx=1 selft=0
* 1.5 kohm in each sink collector takes about 0.15 V off its VCE, which reached 1.66 V at the fast corner
xrfpc out_p fp_c VSS rppd w=1u l={5.8u/scale}
xrfnc out_n fn_c VSS rppd w=1u l={5.8u/scale}
xrfp fp_e VSS VSS rppd w=1u l={7u/scale}
xrfn fn_e VSS VSS rppd w=1u l={7u/scale}

* wire loads, at 0.17 fF/um
* 40 um of q to the master, the modulus latch and the followers
cwire_q_p q_p VSS 7f
cwire_q_n q_n VSS 7f
* 25 um inside the other latches
cwire_l1_p l1_p VSS 4f
cwire_l1_n l1_n VSS 4f
cwire_mo_p mo_p VSS 4f
cwire_mo_n mo_n VSS 4f
cwire_s_p s_p VSS 4f
cwire_s_n s_n VSS 4f

.ends mmd_cml_cell
