* DCO ring core

* Ring stage
* Inverting differential stage. The tail is four units and the pair runs at low current
* density, because its off device sees Vce = 2 Vbe plus half the swing, which must stay
* near 1.6 V.
.subckt dco_stage in_p in_n col_p col_n out_p out_n tail_bias load_gate VCC VSS
xqp col_p in_p emit VSS npn13G2 Nx=10 ; pair, low density
xqn col_n in_n emit VSS npn13G2 Nx=10 ; matches xqp
xmlp col_p load_gate VCC VCC sg13_lv_pmos w=8u l=0.13u ng=4 ; triode load, about 1 kohm
xmln col_n load_gate VCC VCC sg13_lv_pmos w=8u l=0.13u ng=4 ; matches xmlp
xqfp VCC col_p out_p VSS npn13G2 Nx=6 ; follower, low Vbe
xqfn VCC col_n out_n VSS npn13G2 Nx=6 ; matches xqfp
xqsp out_p tail_bias sink_p VSS npn13G2 Nx=1 ; follower sink, one unit
xrsp sink_p VSS VSS rppd w=1u l=9u ; same degeneration as the unit
xqsn out_n tail_bias sink_n VSS npn13G2 Nx=1 ; matches xqsp
xrsn sink_n VSS VSS rppd w=1u l=9u ; matches xrsp
xqt emit tail_bias tail_deg VSS npn13G2 Nx=4 ; tail, four units
xrt tail_deg VSS VSS rppd w=4u l=9u ; four unit widths
.ends dco_stage

.subckt dco_core ckv_p ckv_n tail VCC VSS

* Sense the array current
* The arrays sink their current from tail. The npn diode under the pmos diode holds tail
* near 1 V, so the array switches and the fine DAC sources stay inside their 1.3 V limit.
xmsense mirror_gate mirror_gate VCC VCC sg13_lv_pmos w=60u l=1u ng=12 ; large area for low flicker, Vsg 0.6 to 0.8 V over 160 to 400 uA
xqshift mirror_gate mirror_gate tail VSS npn13G2 Nx=2 ; one Vbe of level shift, two emitters for the full array current
xmcopy helper_base mirror_gate VCC VCC sg13_lv_pmos w=20u l=1u ng=4 ; one third of xmsense, its drain near the same Vsd

* Tail bias
* Every tail, follower sink and the replica mirror this 50 to 150 uA unit, so the whole
* ring scales with the array current and its frequency follows the current.
xqunit helper_base tail_bias unit_deg VSS npn13G2 Nx=1 ; mirror unit
xrunit unit_deg VSS VSS rppd w=1u l=9u ; 0.24 V of degeneration, against npn noise and to keep the sinks under 1.6 V of Vce
xqhelp helper_col helper_base tail_bias VSS npn13G2 Nx=1 ; beta helper for 22 bases
xrhelp VCC helper_col VSS rppd w=0.5u l=30u ; 16 kohm keeps the helper Vce under 1.6 V
xrbleed tail_bias VSS VSS rppd w=0.5u l=200u ; 9 uA keeps the helper awake
xcbias tail_bias VSS cap_cmim w=10u l=10u ; 150 fF holds the bias against ring coupling

* Ring stages
* The third output closes the loop.
xstage1 out3_p out3_n col1_p col1_n out1_p out1_n tail_bias load_gate VCC VSS dco_stage
xstage2 out1_p out1_n col2_p col2_n out2_p out2_n tail_bias load_gate VCC VSS dco_stage
xstage3 out2_p out2_n col3_p col3_n out3_p out3_n tail_bias load_gate VCC VSS dco_stage

* Output followers
* Separate followers on stage 3 carry the divider and buffer load, so the ring stages
* stay matched. Two units each for the 40 to 60 fF of load.
xqop VCC col3_p ckv_p VSS npn13G2 Nx=6 ; same as the ring followers
xqon VCC col3_n ckv_n VSS npn13G2 Nx=6 ; matches xqop
xqsop ckv_p tail_bias sinko_p VSS npn13G2 Nx=2 ; two units
xrsop sinko_p VSS VSS rppd w=2u l=9u ; two unit widths
xqson ckv_n tail_bias sinko_n VSS npn13G2 Nx=2 ; matches xqsop
xrson sinko_n VSS VSS rppd w=2u l=9u ; matches xrsop

* Replica half stage
* One unit through a quarter of a load gives the on-side drop of every stage.
xmrep replica load_gate VCC VCC sg13_lv_pmos w=2u l=0.13u ; quarter load for a quarter tail
xqrep replica helper_base replica_emit VSS npn13G2 Nx=2 ; cascode at the pair's density
xqtrep replica_emit tail_bias replica_deg VSS npn13G2 Nx=1 ; one unit
xrtrep replica_deg VSS VSS rppd w=1u l=9u ; unit degeneration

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
xrlsr shift_deg_r VSS VSS rppd w=1u l=90u ; ten unit lengths
xqlt VCC swing_ref ref_shift VSS npn13G2 Nx=1 ; matches xqlr
xqlst ref_shift tail_bias shift_deg_t VSS npn13G2 Nx=1 ; matches xqlsr
xrlst shift_deg_t VSS VSS rppd w=1u l=90u ; matches xrlsr
xqamp1 amp_load replica_shift amp_tail VSS npn13G2 Nx=1 ; 14 uA each
xqamp2 load_gate ref_shift amp_tail VSS npn13G2 Nx=1 ; matches xqamp1
xramp amp_tail VSS VSS rppd w=0.5u l=42u ; 27 uA from a 0.62 V common mode
xrload VCC load_gate VSS rppd w=0.5u l=75u ; 40 kohm, gain near 10
xqampdiode VCC VCC amp_load VSS npn13G2 Nx=1 ; diode, keeps xqamp1 under 1.6 V of Vce
xcgate load_gate VCC cap_cmim w=7u l=7u ; 74 fF with the load gates sets the dominant pole
.ends dco_core
