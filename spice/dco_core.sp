* DCO ring core

* Ring stage
* Inverting differential stage. A cascode over each pair device splits the off side's
* two Vbe plus half the swing, so neither npn sees more than about 1 V of Vce.
.subckt dco_stage in_p in_n col_p col_n out_p out_n tail_bias load_gate casc_base VCC VSS
xqp pair_p in_p emit VSS npn13G2 Nx=10 ; pair, low density keeps its offset and flicker low
xqn pair_n in_n emit VSS npn13G2 Nx=10 ; matches xqp
xqcp col_p casc_base pair_p VSS npn13G2 Nx=4 ; cascode, small to keep the collector load low
xqcn col_n casc_base pair_n VSS npn13G2 Nx=4 ; matches xqcp
xmlp col_p load_gate VCC VCC sg13_lv_pmos w=8u l=0.13u ng=4 ; triode load, about 1 kohm
xmln col_n load_gate VCC VCC sg13_lv_pmos w=8u l=0.13u ng=4 ; matches xmlp
xqfp1 VCC col_p out_p VSS npn13G2 Nx=2 ; follower, three instances average their area mismatch
xqfp2 VCC col_p out_p VSS npn13G2 Nx=2 ; matches xqfp1
xqfp3 VCC col_p out_p VSS npn13G2 Nx=2 ; matches xqfp1
xqfn1 VCC col_n out_n VSS npn13G2 Nx=2 ; matches xqfp1
xqfn2 VCC col_n out_n VSS npn13G2 Nx=2 ; matches xqfp1
xqfn3 VCC col_n out_n VSS npn13G2 Nx=2 ; matches xqfp1
xrcsp out_p sinkc_p VSS rppd w=1u l=15u ; drop follows the unit current, keeps the sink Vce under 1.6 V at the lowest code
xqsp sinkc_p tail_bias sink_p VSS npn13G2 Nx=1 ; follower sink, one unit
xrsp sink_p VSS VSS rppd w=1u l=9u ; same degeneration as the unit
xrcsn out_n sinkc_n VSS rppd w=1u l=15u ; matches xrcsp
xqsn sinkc_n tail_bias sink_n VSS npn13G2 Nx=1 ; matches xqsp
xrsn sink_n VSS VSS rppd w=1u l=9u ; matches xrsp
xqt emit tail_bias tail_deg VSS npn13G2 Nx=4 ; tail, four units
xrt tail_deg VSS VSS rppd w=4u l=9u ; four unit widths
.ends dco_stage

.subckt dco_core ckv_p ckv_n tail VCC VSS

* Sense the array current
* The arrays sink their current from tail. The pmos diode and the npn diode under it hold
* tail between 0.66 and 1.25 V over the codes, corners and crossings, so the array switches
* and the fine DAC sources stay inside their 1.3 V limit.
xmsense mirror_gate mirror_gate VCC VCC sg13_lv_pmos w=60u l=1u ng=12 ; large area for low flicker, Vsg 0.55 to 0.95 V over 160 to 640 uA
xqshift mirror_gate mirror_gate tail VSS npn13G2 Nx=2 ; one Vbe of level shift, two emitters for the full array current
xmcopy helper_base mirror_gate VCC VCC sg13_lv_pmos w=19u l=1u ng=4 ; 19/60 of xmsense sets the unit current that centres the range between the crossings

* Tail bias
* Every tail, follower sink, the replica and the cascode base mirror this 40 to 220 uA
* unit, so the whole ring scales with the array current and its frequency follows it.
xrunitc helper_base unit_col VSS rppd w=1u l=9u ; drop follows the unit, keeps xqunit under 1.6 V of Vce at the cold slow corner
xqunit unit_col tail_bias unit_deg VSS npn13G2 Nx=1 ; mirror unit
xrunit unit_deg VSS VSS rppd w=1u l=9u ; 0.1 to 0.5 V of degeneration against npn noise
xqhelp helper_col helper_base tail_bias VSS npn13G2 Nx=1 ; beta helper for every tail_bias base
xrhelp VCC helper_col VSS rppd w=0.5u l=36u ; 19 kohm keeps the helper Vce under 1.6 V at the lowest code
xrbleed tail_bias VSS VSS rppd w=0.5u l=200u ; 8 to 12 uA keeps the helper awake
xcbias tail_bias VSS cap_cmim w=10u l=10u ; 150 fF holds the bias against ring coupling

* Ring stages
* The third output closes the loop.
xstage1 out3_p out3_n col1_p col1_n out1_p out1_n tail_bias load_gate casc_base VCC VSS dco_stage
xstage2 out1_p out1_n col2_p col2_n out2_p out2_n tail_bias load_gate casc_base VCC VSS dco_stage
xstage3 out2_p out2_n col3_p col3_n out3_p out3_n tail_bias load_gate casc_base VCC VSS dco_stage

* Output followers
* Separate followers on stage 3 carry the divider and buffer load, so the ring stages
* stay matched. Their sinks take two units for the 40 to 60 fF of load.
xqop1 VCC col3_p ckv_p VSS npn13G2 Nx=2 ; same as the ring followers
xqop2 VCC col3_p ckv_p VSS npn13G2 Nx=2 ; matches xqop1
xqop3 VCC col3_p ckv_p VSS npn13G2 Nx=2 ; matches xqop1
xqon1 VCC col3_n ckv_n VSS npn13G2 Nx=2 ; matches xqop1
xqon2 VCC col3_n ckv_n VSS npn13G2 Nx=2 ; matches xqop1
xqon3 VCC col3_n ckv_n VSS npn13G2 Nx=2 ; matches xqop1
xrcsop ckv_p sinkoc_p VSS rppd w=2u l=15u ; two unit widths, the same drop as a ring sink
xqsop sinkoc_p tail_bias sinko_p VSS npn13G2 Nx=2 ; two units
xrsop sinko_p VSS VSS rppd w=2u l=9u ; two unit widths
xrcson ckv_n sinkoc_n VSS rppd w=2u l=15u ; matches xrcsop
xqson sinkoc_n tail_bias sinko_n VSS npn13G2 Nx=2 ; matches xqsop
xrson sinko_n VSS VSS rppd w=2u l=9u ; matches xrsop

* Cascode base
* One unit through xrcasc sets the bases below VCC. The base of xqcasc on the replica holds
* its Vce between 0.8 and 1.2 V at every code, so neither device sees VCC across it.
xrcasc VCC casc_base VSS rppd w=1u l=5u ; 0.06 to 0.21 V from the lowest to the top code at the fast corner
xqcasc casc_base replica casc_mid VSS npn13G2 Nx=1 ; cascode, one unit like xqcasct
xqcasct casc_mid tail_bias casc_deg VSS npn13G2 Nx=1 ; one unit
xrcasct casc_deg VSS VSS rppd w=1u l=9u ; unit degeneration
xccasc casc_base VCC cap_cmim w=10u l=10u ; 150 fF holds the cascode bases against the ring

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
* whole amplifier tail through the diode load gives Vsg 1.03 V at slow_cold and 1.14 V at
* the fast corner, so the loads keep their range at the cold slow crossing and no load
* pmos exceeds 1.2 V even with the loop at its limit.
xqlr VCC replica replica_shift VSS npn13G2 Nx=1 ; level shift
xqlsr replica_shift tail_bias shift_deg_r VSS npn13G2 Nx=1 ; about 10 uA
xrlsr shift_deg_r VSS VSS rppd w=1u l=90u ; ten unit lengths
xqlt VCC swing_ref ref_shift VSS npn13G2 Nx=1 ; matches xqlr
xqlst ref_shift tail_bias shift_deg_t VSS npn13G2 Nx=1 ; matches xqlsr
xrlst shift_deg_t VSS VSS rppd w=1u l=90u ; matches xrlsr
xqamp1 amp_load replica_shift amp_tail VSS npn13G2 Nx=1 ; 14 uA each
xqamp2 load_gate ref_shift amp_tail VSS npn13G2 Nx=1 ; matches xqamp1
xramp amp_tail VSS VSS rppd w=0.5u l=42u ; 27 uA from a 0.62 V common mode
xmrload load_gate load_gate VCC VCC sg13_lv_pmos w=1u l=1.2u ; long diode load, loop gain near 6; at l=1u the loop railed at slow_cold near the top code
xqampdiode VCC VCC amp_load VSS npn13G2 Nx=1 ; diode, keeps xqamp1 under 1.6 V of Vce
xcgate load_gate VCC cap_cmim w=7u l=7u ; 74 fF with the load gates sets the dominant pole
.ends dco_core
