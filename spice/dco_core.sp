* DCO ring core
.subckt dco_core ckv_p ckv_n tail VCC VSS

* Sense the array current
* The arrays sink their current from tail. The npn diode under the pmos diode holds tail
* near 1 V, so the array switches and the fine DAC sources stay inside their 1.3 V limit.
* Large area for low flicker, Vsg 0.75 to 0.9 V over 150 to 450 uA
xmsense mirror_gate mirror_gate VCC VCC sg13_lv_pmos w=60u l=1u ng=12 as=20.4p ad=20.4p ps=128.2u pd=128.2u
* One Vbe of level shift at the full array current
xqshift mirror_gate mirror_gate tail VSS npn13G2 Nx=2
* One third of xmsense, its drain sits near the same Vsd
xmcopy helper_base mirror_gate VCC VCC sg13_lv_pmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u

* Tail bias
* Every tail, follower sink and the replica mirror this 50 to 150 uA unit, so the whole
* ring scales with the array current and its frequency follows the current.
xqunit helper_base tail_bias unit_deg VSS npn13G2 Nx=1 ; mirror unit
xrunit unit_deg VSS VSS rppd w=1u l=6u ; 0.16 V of degeneration against npn noise and Vbe mismatch
xqhelp helper_col helper_base tail_bias VSS npn13G2 Nx=1 ; beta helper for 22 bases
xrhelp VCC helper_col VSS rppd w=0.5u l=30u ; 16 kohm keeps the helper Vce under 1.6 V
xrbleed tail_bias VSS VSS rppd w=0.5u l=200u ; 9 uA keeps the helper awake
xcbias tail_bias VSS cap_cmim w=10u l=10u ; 150 fF holds the bias against ring coupling

* Ring stages
* Each stage is inverting and the third output closes the loop. The tail is four units.
* The pair runs at low current density because its off device sees Vce = 2 Vbe plus half
* the swing, which must stay near 1.6 V.
* Stage 1
xq1p col1_p out3_p emit1 VSS npn13G2 Nx=10 ; pair, low density
xq1n col1_n out3_n emit1 VSS npn13G2 Nx=10 ; matches xq1p
xml1p col1_p load_gate VCC VCC sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; triode load, about 1 kohm
xml1n col1_n load_gate VCC VCC sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; matches xml1p
xqf1p VCC col1_p out1_p VSS npn13G2 Nx=6 ; follower, low Vbe
xqf1n VCC col1_n out1_n VSS npn13G2 Nx=6 ; matches xqf1p
xqs1p out1_p tail_bias sink1_p VSS npn13G2 Nx=1 ; follower sink, one unit
xrs1p sink1_p VSS VSS rppd w=1u l=6u ; same degeneration as the unit
xqs1n out1_n tail_bias sink1_n VSS npn13G2 Nx=1 ; matches xqs1p
xrs1n sink1_n VSS VSS rppd w=1u l=6u ; matches xrs1p
xqt1 emit1 tail_bias tail1_deg VSS npn13G2 Nx=4 ; tail, four units
xrt1 tail1_deg VSS VSS rppd w=4u l=6u ; four unit widths

* Stage 2
xq2p col2_p out1_p emit2 VSS npn13G2 Nx=10 ; pair, low density
xq2n col2_n out1_n emit2 VSS npn13G2 Nx=10 ; matches xq2p
xml2p col2_p load_gate VCC VCC sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; triode load, about 1 kohm
xml2n col2_n load_gate VCC VCC sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; matches xml2p
xqf2p VCC col2_p out2_p VSS npn13G2 Nx=6 ; follower, low Vbe
xqf2n VCC col2_n out2_n VSS npn13G2 Nx=6 ; matches xqf2p
xqs2p out2_p tail_bias sink2_p VSS npn13G2 Nx=1 ; follower sink, one unit
xrs2p sink2_p VSS VSS rppd w=1u l=6u ; same degeneration as the unit
xqs2n out2_n tail_bias sink2_n VSS npn13G2 Nx=1 ; matches xqs2p
xrs2n sink2_n VSS VSS rppd w=1u l=6u ; matches xrs2p
xqt2 emit2 tail_bias tail2_deg VSS npn13G2 Nx=4 ; tail, four units
xrt2 tail2_deg VSS VSS rppd w=4u l=6u ; four unit widths

* Stage 3
xq3p col3_p out2_p emit3 VSS npn13G2 Nx=10 ; pair, low density
xq3n col3_n out2_n emit3 VSS npn13G2 Nx=10 ; matches xq3p
xml3p col3_p load_gate VCC VCC sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; triode load, about 1 kohm
xml3n col3_n load_gate VCC VCC sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; matches xml3p
xqf3p VCC col3_p out3_p VSS npn13G2 Nx=6 ; follower, low Vbe
xqf3n VCC col3_n out3_n VSS npn13G2 Nx=6 ; matches xqf3p
xqs3p out3_p tail_bias sink3_p VSS npn13G2 Nx=1 ; follower sink, one unit
xrs3p sink3_p VSS VSS rppd w=1u l=6u ; same degeneration as the unit
xqs3n out3_n tail_bias sink3_n VSS npn13G2 Nx=1 ; matches xqs3p
xrs3n sink3_n VSS VSS rppd w=1u l=6u ; matches xrs3p
xqt3 emit3 tail_bias tail3_deg VSS npn13G2 Nx=4 ; tail, four units
xrt3 tail3_deg VSS VSS rppd w=4u l=6u ; four unit widths

* Output followers
* Separate followers on stage 3 carry the divider and buffer load, so the ring stages
* stay matched. Two units each for the 40 to 60 fF of load.
xqop VCC col3_p ckv_p VSS npn13G2 Nx=6 ; same as the ring followers
xqon VCC col3_n ckv_n VSS npn13G2 Nx=6 ; matches xqop
xqsop ckv_p tail_bias sinko_p VSS npn13G2 Nx=2 ; two units
xrsop sinko_p VSS VSS rppd w=2u l=6u ; two unit widths
xqson ckv_n tail_bias sinko_n VSS npn13G2 Nx=2 ; matches xqsop
xrson sinko_n VSS VSS rppd w=2u l=6u ; matches xrsop

* Replica half stage
* One unit through a quarter of a load gives the on-side drop of every stage.
xmrep replica load_gate VCC VCC sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; quarter load for a quarter tail
xqrep replica helper_base replica_emit VSS npn13G2 Nx=2 ; cascode at the pair's density
xqtrep replica_emit tail_bias replica_deg VSS npn13G2 Nx=1 ; one unit
xrtrep replica_deg VSS VSS rppd w=1u l=6u ; unit degeneration

* Swing reference
* A divided Vbe below VCC sets the swing near 0.4 V without following VCC.
xqdiode VCC VCC ref_diode VSS npn13G2 Nx=1 ; 10 uA diode
xrtop VCC swing_ref VSS rppd w=0.5u l=74u ; divider, 0.55 of Vbe
xrbottom swing_ref ref_diode VSS rppd w=0.5u l=61u ; 10 uA divider
xrdiode ref_diode VSS VSS rppd w=0.5u l=160u ; 20 uA
xcref swing_ref VCC cap_cmim w=5u l=5u ; 38 fF filter

* Load regulator
* Followers shift the replica and the reference down to the pair's input range. The
* resistor tail and loads bound load_gate above 1.3 V, so no load pmos exceeds Vsg 1.2 V.
xqlr VCC replica replica_shift VSS npn13G2 Nx=1 ; level shift
xqlsr replica_shift tail_bias shift_deg_r VSS npn13G2 Nx=1 ; about 10 uA
xrlsr shift_deg_r VSS VSS rppd w=1u l=60u ; ten unit lengths
xqlt VCC swing_ref ref_shift VSS npn13G2 Nx=1 ; matches xqlr
xqlst ref_shift tail_bias shift_deg_t VSS npn13G2 Nx=1 ; matches xqlsr
xrlst shift_deg_t VSS VSS rppd w=1u l=60u ; matches xrlsr
xqamp1 amp_load replica_shift amp_tail VSS npn13G2 Nx=1 ; 14 uA each
xqamp2 load_gate ref_shift amp_tail VSS npn13G2 Nx=1 ; matches xqamp1
xramp amp_tail VSS VSS rppd w=0.5u l=42u ; 27 uA from a 0.62 V common mode
xrload VCC load_gate VSS rppd w=0.5u l=75u ; 40 kohm, gain near 10
xqampdiode VCC VCC amp_load VSS npn13G2 Nx=1 ; diode, keeps xqamp1 under 1.6 V of Vce
xcgate load_gate VCC cap_cmim w=7u l=7u ; 74 fF with the load gates sets the dominant pole

* Wire loads
* Metal2 0.169 fF/um and Metal3 0.183 fF/um
cwire_col1_p col1_p VSS 2.0f ; 12 um Metal2
cwire_col1_n col1_n VSS 2.0f ; 12 um Metal2
cwire_out1_p out1_p VSS 6.4f ; 35 um Metal3
cwire_out1_n out1_n VSS 6.4f ; 35 um Metal3
cwire_emit1 emit1 VSS 1.4f ; 8 um Metal2
cwire_col2_p col2_p VSS 2.0f ; 12 um Metal2
cwire_col2_n col2_n VSS 2.0f ; 12 um Metal2
cwire_out2_p out2_p VSS 6.4f ; 35 um Metal3
cwire_out2_n out2_n VSS 6.4f ; 35 um Metal3
cwire_emit2 emit2 VSS 1.4f ; 8 um Metal2
cwire_col3_p col3_p VSS 2.0f ; 12 um Metal2
cwire_col3_n col3_n VSS 2.0f ; 12 um Metal2
cwire_out3_p out3_p VSS 6.4f ; 35 um Metal3
cwire_out3_n out3_n VSS 6.4f ; 35 um Metal3
cwire_emit3 emit3 VSS 1.4f ; 8 um Metal2
cwire_ckv_p ckv_p VSS 1.8f ; 10 um Metal3 to the core edge
cwire_ckv_n ckv_n VSS 1.8f ; 10 um Metal3
cwire_load_gate load_gate VSS 13.5f ; 80 um Metal2
cwire_tail_bias tail_bias VSS 13.5f ; 80 um Metal2
.ends dco_core
