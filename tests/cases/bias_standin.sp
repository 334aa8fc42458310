* Bias stand-in with known node voltages

.subckt bias_ptat vbn VCC VSS

* vbn with a set supply slope
bvbn vbn VSS v = 0.95 + {slope} * (v(VCC) - 2.5)

* second-stage pair, its emitter currents set apart
vsplitb split_b VSS 1.2
xq2p VCC split_b split_pe VSS npn13G2 Nx=1
ipe split_pe VSS {drive_ie}
xq2n VCC split_b split_ne VSS npn13G2 Nx=1
ine split_ne VSS {ref_ie}

* npn nodes, every pair 0.5 V apart except the two under test
vtop VCC top 0.5
vcommon common_e VSS 0.2
vreplica replica_c common_e 0.5
vwidee wide_e VSS 0.25
vwide wide_c wide_e 0.5
vamp1e amp1_e VSS 0.6
vamp1out amp1_out amp1_e 0.5
vamp1ref amp1_ref amp1_e 0.5
vtail amp2_tail VSS 0.2
vamp2e amp2_e amp2_tail 0.5
vdriveref drive_ref amp2_e 0.5
vfollowc VCC follower_c 0.5
bpullref pullref_e VSS v = v(VCC) - 1.2 - {ref_vce}
vpulldrop follow_ref pullref_c 0.5

* drive rises with VCC, and pullref_c carries a step while a ramp runs
bdrive drive amp2_e v = {drive_vce} + {drive_slope} * (v(VCC) - 2.5)
bpullrefc pullref_c pullref_e v = {ref_vce} + {ref_bump} * (time > 50n) * (time < 60n)

.ends bias_ptat
