PTAT bias start-up, unit current, device stress and output impedance

.param tramp=0.1u

* supply ramp, held at vcc in the dc and ac analyses
vsupply vcc 0 dc {vcc} pwl(0 0 10n 0 {10n+tramp} {vcc})
vbiasmeter vcc bias_vcc 0
xbias vbn bias_vcc 0 bias_ptat

* 500 um of vbn across the DCO, divider and buffer at 0.17 fF/um
cwire_vbn vbn 0 85f

* probe current for the output impedance
iprobe 0 vbn dc 0 ac 1

* measured unit source with a CML load resistor
xrunitload vcc unit_c 0 rppd w=1u l=35u
vunitmeter unit_c unit_cm 0
xqunit unit_cm vbn unit_e 0 npn13G2 Nx=1
xrunit unit_e 0 0 rppd w=1u l=7u

* the other 149 units of the DCO and divider in banks of ten
xrload1 vcc bank_c1 0 rppd w=10u l=35u
xqbank1 bank_c1 vbn bank_e1 0 npn13G2 Nx=10
xrbank1 bank_e1 0 0 rppd w=10u l=7u
xrload2 vcc bank_c2 0 rppd w=10u l=35u
xqbank2 bank_c2 vbn bank_e2 0 npn13G2 Nx=10
xrbank2 bank_e2 0 0 rppd w=10u l=7u
xrload3 vcc bank_c3 0 rppd w=10u l=35u
xqbank3 bank_c3 vbn bank_e3 0 npn13G2 Nx=10
xrbank3 bank_e3 0 0 rppd w=10u l=7u
xrload4 vcc bank_c4 0 rppd w=10u l=35u
xqbank4 bank_c4 vbn bank_e4 0 npn13G2 Nx=10
xrbank4 bank_e4 0 0 rppd w=10u l=7u
xrload5 vcc bank_c5 0 rppd w=10u l=35u
xqbank5 bank_c5 vbn bank_e5 0 npn13G2 Nx=10
xrbank5 bank_e5 0 0 rppd w=10u l=7u
xrload6 vcc bank_c6 0 rppd w=10u l=35u
xqbank6 bank_c6 vbn bank_e6 0 npn13G2 Nx=10
xrbank6 bank_e6 0 0 rppd w=10u l=7u
xrload7 vcc bank_c7 0 rppd w=10u l=35u
xqbank7 bank_c7 vbn bank_e7 0 npn13G2 Nx=10
xrbank7 bank_e7 0 0 rppd w=10u l=7u
xrload8 vcc bank_c8 0 rppd w=10u l=35u
xqbank8 bank_c8 vbn bank_e8 0 npn13G2 Nx=10
xrbank8 bank_e8 0 0 rppd w=10u l=7u
xrload9 vcc bank_c9 0 rppd w=10u l=35u
xqbank9 bank_c9 vbn bank_e9 0 npn13G2 Nx=10
xrbank9 bank_e9 0 0 rppd w=10u l=7u
xrload10 vcc bank_c10 0 rppd w=10u l=35u
xqbank10 bank_c10 vbn bank_e10 0 npn13G2 Nx=10
xrbank10 bank_e10 0 0 rppd w=10u l=7u
xrload11 vcc bank_c11 0 rppd w=10u l=35u
xqbank11 bank_c11 vbn bank_e11 0 npn13G2 Nx=10
xrbank11 bank_e11 0 0 rppd w=10u l=7u
xrload12 vcc bank_c12 0 rppd w=10u l=35u
xqbank12 bank_c12 vbn bank_e12 0 npn13G2 Nx=10
xrbank12 bank_e12 0 0 rppd w=10u l=7u
xrload13 vcc bank_c13 0 rppd w=10u l=35u
xqbank13 bank_c13 vbn bank_e13 0 npn13G2 Nx=10
xrbank13 bank_e13 0 0 rppd w=10u l=7u
xrload14 vcc bank_c14 0 rppd w=10u l=35u
xqbank14 bank_c14 vbn bank_e14 0 npn13G2 Nx=10
xrbank14 bank_e14 0 0 rppd w=10u l=7u
xrload15 vcc bank_c15 0 rppd w=9u l=35u
xqbank15 bank_c15 vbn bank_e15 0 npn13G2 Nx=9
xrbank15 bank_e15 0 0 rppd w=9u l=7u

.control
set num_threads=1

* The dc and ac analyses run ahead of the transients, because a dc sweep after a tran in the same session converges to an unphysical point.

* second-stage split at the corner's supply
echo "bias: second-stage split"
save all @q.xbias.xq2p.qnpn13g2[ic] @q.xbias.xq2n.qnpn13g2[ic]
op
let drive_ic = @q.xbias.xq2p.qnpn13g2[ic]
let ref_ic = @q.xbias.xq2n.qnpn13g2[ic]
let stage2_split_pct = 100 * drive_ic / (drive_ic + ref_ic)
echo "stage2_split_pct = $&stage2_split_pct"
save all

* supply sensitivity from 2.375 to 2.625 V
echo "bias: unit current against supply"
dc vsupply 2.375 2.625 0.125
let unit = i(vunitmeter)
let unit_supply_pct_per_v = 100 * (unit[2] - unit[0]) / (0.5 * (unit[0] + unit[2])) / 0.25
echo "unit_supply_pct_per_v = $&unit_supply_pct_per_v"

* device stress in steady state
let vce = vector(12) * 0 + 99
let vce[0] = vecmax(v(bias_vcc) - v(xbias.top))
let vce[1] = vecmax(v(xbias.replica_c) - v(xbias.common_e))
let vce[2] = vecmax(v(xbias.wide_c) - v(xbias.wide_e))
let vce[3] = vecmax(v(xbias.amp1_out) - v(xbias.amp1_e))
let vce[4] = vecmax(v(xbias.amp1_ref) - v(xbias.amp1_e))
let vce[5] = vecmax(v(xbias.drive) - v(xbias.amp2_e))
let vce[6] = vecmax(v(xbias.drive_ref) - v(xbias.amp2_e))
let vce[7] = vecmax(v(xbias.amp2_e) - v(xbias.amp2_tail))
let vce[8] = vecmax(v(bias_vcc) - v(xbias.follower_c))
let vce[9] = vecmax(v(xbias.follower_c) - v(vbn))
let vce[10] = vecmax(v(bias_vcc) - v(xbias.follow_ref))
let vce[11] = vecmax(v(xbias.pullref_c) - v(xbias.pullref_e))
let worst_vce = vecmax(vce)
echo "bias: largest npn VCE $&worst_vce V"
set steady_vce = "$&worst_vce"

* output impedance of vbn
echo "bias: vbn output impedance"
ac dec 20 1k 1g
let zvbn = abs(v(vbn))
let vbn_zout_ohm = zvbn[0]
let vbn_zpeak_ohm = vecmax(zvbn)
echo "vbn_zout_ohm = $&vbn_zout_ohm"
echo "vbn_zpeak_ohm = $&vbn_zpeak_ohm"

* fast ramp
echo "bias: supply ramp of 0.1 us"
tran 0.5n 2u 0 0.5n
let unit = i(vunitmeter)
let last = length(unit) - 1
let final = unit[last]
let outside = abs(unit - final) gt 0.02 * final
let settled = vecmax(outside * time) - 0.11u
let start_fast_us = 1e6 * settled * (settled gt 0) + 0
let unit_ua = 1e6 * final
let vbn_v = v(vbn)[last]
let bias_vcc_ma = 1e3 * i(vbiasmeter)[last]
echo "unit_ua = $&unit_ua"
echo "vbn_v = $&vbn_v"
echo "bias_vcc_ma = $&bias_vcc_ma"
echo "start_fast_us = $&start_fast_us"

* device stress during the fast ramp
let vce = vector(12) * 0 + 99
let vce[0] = vecmax(v(bias_vcc) - v(xbias.top))
let vce[1] = vecmax(v(xbias.replica_c) - v(xbias.common_e))
let vce[2] = vecmax(v(xbias.wide_c) - v(xbias.wide_e))
let vce[3] = vecmax(v(xbias.amp1_out) - v(xbias.amp1_e))
let vce[4] = vecmax(v(xbias.amp1_ref) - v(xbias.amp1_e))
let vce[5] = vecmax(v(xbias.drive) - v(xbias.amp2_e))
let vce[6] = vecmax(v(xbias.drive_ref) - v(xbias.amp2_e))
let vce[7] = vecmax(v(xbias.amp2_e) - v(xbias.amp2_tail))
let vce[8] = vecmax(v(bias_vcc) - v(xbias.follower_c))
let vce[9] = vecmax(v(xbias.follower_c) - v(vbn))
let vce[10] = vecmax(v(bias_vcc) - v(xbias.follow_ref))
let vce[11] = vecmax(v(xbias.pullref_c) - v(xbias.pullref_e))
let worst_vce = vecmax(vce)
echo "bias: largest npn VCE $&worst_vce V"
set fast_vce = "$&worst_vce"

* slow ramp
echo "bias: supply ramp of 10 us"
alterparam tramp=10u

* Record the CPU so far, because reset clears it
rusage time
reset
tran 5n 16u 0 5n
let unit = i(vunitmeter)
let last = length(unit) - 1
let final = unit[last]
let outside = abs(unit - final) gt 0.02 * final
let settled = vecmax(outside * time) - 10.01u
let start_slow_us = 1e6 * settled * (settled gt 0) + 0
echo "start_slow_us = $&start_slow_us"

* device stress during the slow ramp, and the worst of the three runs
let vce = vector(12) * 0 + 99
let vce[0] = vecmax(v(bias_vcc) - v(xbias.top))
let vce[1] = vecmax(v(xbias.replica_c) - v(xbias.common_e))
let vce[2] = vecmax(v(xbias.wide_c) - v(xbias.wide_e))
let vce[3] = vecmax(v(xbias.amp1_out) - v(xbias.amp1_e))
let vce[4] = vecmax(v(xbias.amp1_ref) - v(xbias.amp1_e))
let vce[5] = vecmax(v(xbias.drive) - v(xbias.amp2_e))
let vce[6] = vecmax(v(xbias.drive_ref) - v(xbias.amp2_e))
let vce[7] = vecmax(v(xbias.amp2_e) - v(xbias.amp2_tail))
let vce[8] = vecmax(v(bias_vcc) - v(xbias.follower_c))
let vce[9] = vecmax(v(xbias.follower_c) - v(vbn))
let vce[10] = vecmax(v(bias_vcc) - v(xbias.follow_ref))
let vce[11] = vecmax(v(xbias.pullref_c) - v(xbias.pullref_e))
let worst_vce = vecmax(vce)
echo "bias: largest npn VCE $&worst_vce V"
set slow_vce = "$&worst_vce"
let runs = vector(3) * 0
let runs[0] = $steady_vce
let runs[1] = $fast_vce
let runs[2] = $slow_vce
let npn_vce_max_v = vecmax(runs)
echo "npn_vce_max_v = $&npn_vce_max_v"
rusage time
.endc

.end
