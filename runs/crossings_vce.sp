Ring collector-emitter voltage at bands 16 and 31

.include spice/dco.sp

* supplies
* The dco instance has more than 99 nodes, so its supply nets do not share a name with a parameter.
vsupply vcc 0 {vcc}
vdco vcc_dco 0 {vcc}
vlogic vdd_dco 0 {vdd}
xbias vbn vcc 0 bias_ptat

* code drivers, 1.2 V sources behind 200 ohm
vband0 band0_drive 0 0
rband0 band0_drive band0 200
vband1 band1_drive 0 0
rband1 band1_drive band1 200
vband2 band2_drive 0 0
rband2 band2_drive band2 200
vband3 band3_drive 0 0
rband3 band3_drive band3 200
vband4 band4_drive 0 0
rband4 band4_drive band4 200
vband5 band5_drive 0 0
rband5 band5_drive band5 200
vband6 band6_drive 0 0
rband6 band6_drive band6 200
vband7 band7_drive 0 0
rband7 band7_drive band7 200
vband8 band8_drive 0 0
rband8 band8_drive band8 200
vband9 band9_drive 0 0
rband9 band9_drive band9 200
vband10 band10_drive 0 0
rband10 band10_drive band10 200
vband11 band11_drive 0 0
rband11 band11_drive band11 200
vband12 band12_drive 0 0
rband12 band12_drive band12 200
vband13 band13_drive 0 0
rband13 band13_drive band13 200
vband14 band14_drive 0 0
rband14 band14_drive band14 200
vband15 band15_drive 0 0
rband15 band15_drive band15 200
vband16 band16_drive 0 0
rband16 band16_drive band16 200
vband17 band17_drive 0 0
rband17 band17_drive band17 200
vband18 band18_drive 0 0
rband18 band18_drive band18 200
vband19 band19_drive 0 0
rband19 band19_drive band19 200
vband20 band20_drive 0 0
rband20 band20_drive band20 200
vband21 band21_drive 0 0
rband21 band21_drive band21 200
vband22 band22_drive 0 0
rband22 band22_drive band22 200
vband23 band23_drive 0 0
rband23 band23_drive band23 200
vband24 band24_drive 0 0
rband24 band24_drive band24 200
vband25 band25_drive 0 0
rband25 band25_drive band25 200
vband26 band26_drive 0 0
rband26 band26_drive band26 200
vband27 band27_drive 0 0
rband27 band27_drive band27 200
vband28 band28_drive 0 0
rband28 band28_drive band28 200
vband29 band29_drive 0 0
rband29 band29_drive band29 200
vband30 band30_drive 0 0
rband30 band30_drive band30 200
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 200
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 200
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trim2 200
vmsb0 msb0_drive 0 0
rmsb0 msb0_drive msb0 200
vmsb1 msb1_drive 0 0
rmsb1 msb1_drive msb1 200
vmsb2 msb2_drive 0 0
rmsb2 msb2_drive msb2 200
vmsb3 msb3_drive 0 0
rmsb3 msb3_drive msb3 200
vmsb4 msb4_drive 0 0
rmsb4 msb4_drive msb4 200
vmsb5 msb5_drive 0 0
rmsb5 msb5_drive msb5 200
vmsb6 msb6_drive 0 0
rmsb6 msb6_drive msb6 200
vmsb7 msb7_drive 0 0
rmsb7 msb7_drive msb7 200
vmsb8 msb8_drive 0 0
rmsb8 msb8_drive msb8 200
vmsb9 msb9_drive 0 0
rmsb9 msb9_drive msb9 200
vmsb10 msb10_drive 0 0
rmsb10 msb10_drive msb10 200
vmsb11 msb11_drive 0 0
rmsb11 msb11_drive msb11 200
vmsb12 msb12_drive 0 0
rmsb12 msb12_drive msb12 200
vmsb13 msb13_drive 0 0
rmsb13 msb13_drive msb13 200
vmsb14 msb14_drive 0 0
rmsb14 msb14_drive msb14 200
vmsb15 msb15_drive 0 0
rmsb15 msb15_drive msb15 200
vmsb16 msb16_drive 0 0
rmsb16 msb16_drive msb16 200
vmsb17 msb17_drive 0 0
rmsb17 msb17_drive msb17 200
vmsb18 msb18_drive 0 0
rmsb18 msb18_drive msb18 200
vmsb19 msb19_drive 0 0
rmsb19 msb19_drive msb19 200
vmsb20 msb20_drive 0 0
rmsb20 msb20_drive msb20 200
vmsb21 msb21_drive 0 0
rmsb21 msb21_drive msb21 200
vmsb22 msb22_drive 0 0
rmsb22 msb22_drive msb22 200
vmsb23 msb23_drive 0 0
rmsb23 msb23_drive msb23 200
vmsb24 msb24_drive 0 0
rmsb24 msb24_drive msb24 200
vmsb25 msb25_drive 0 0
rmsb25 msb25_drive msb25 200
vmsb26 msb26_drive 0 0
rmsb26 msb26_drive msb26 200
vmsb27 msb27_drive 0 0
rmsb27 msb27_drive msb27 200
vmsb28 msb28_drive 0 0
rmsb28 msb28_drive msb28 200
vmsb29 msb29_drive 0 0
rmsb29 msb29_drive msb29 200
vmsb30 msb30_drive 0 0
rmsb30 msb30_drive msb30 200
vmsb31 msb31_drive 0 0
rmsb31 msb31_drive msb31 200
vmsb32 msb32_drive 0 0
rmsb32 msb32_drive msb32 200
vmsb33 msb33_drive 0 0
rmsb33 msb33_drive msb33 200
vmsb34 msb34_drive 0 0
rmsb34 msb34_drive msb34 200
vmsb35 msb35_drive 0 0
rmsb35 msb35_drive msb35 200
vmsb36 msb36_drive 0 0
rmsb36 msb36_drive msb36 200
vmsb37 msb37_drive 0 0
rmsb37 msb37_drive msb37 200
vmsb38 msb38_drive 0 0
rmsb38 msb38_drive msb38 200
vmsb39 msb39_drive 0 0
rmsb39 msb39_drive msb39 200
vmsb40 msb40_drive 0 0
rmsb40 msb40_drive msb40 200
vmsb41 msb41_drive 0 0
rmsb41 msb41_drive msb41 200
vmsb42 msb42_drive 0 0
rmsb42 msb42_drive msb42 200
vmsb43 msb43_drive 0 0
rmsb43 msb43_drive msb43 200
vmsb44 msb44_drive 0 0
rmsb44 msb44_drive msb44 200
vmsb45 msb45_drive 0 0
rmsb45 msb45_drive msb45 200
vmsb46 msb46_drive 0 0
rmsb46 msb46_drive msb46 200
vmsb47 msb47_drive 0 0
rmsb47 msb47_drive msb47 200
vmsb48 msb48_drive 0 0
rmsb48 msb48_drive msb48 200
vmsb49 msb49_drive 0 0
rmsb49 msb49_drive msb49 200
vmsb50 msb50_drive 0 0
rmsb50 msb50_drive msb50 200
vmsb51 msb51_drive 0 0
rmsb51 msb51_drive msb51 200
vmsb52 msb52_drive 0 0
rmsb52 msb52_drive msb52 200
vmsb53 msb53_drive 0 0
rmsb53 msb53_drive msb53 200
vmsb54 msb54_drive 0 0
rmsb54 msb54_drive msb54 200
vmsb55 msb55_drive 0 0
rmsb55 msb55_drive msb55 200
vmsb56 msb56_drive 0 0
rmsb56 msb56_drive msb56 200
vmsb57 msb57_drive 0 0
rmsb57 msb57_drive msb57 200
vmsb58 msb58_drive 0 0
rmsb58 msb58_drive msb58 200
vmsb59 msb59_drive 0 0
rmsb59 msb59_drive msb59 200
vmsb60 msb60_drive 0 0
rmsb60 msb60_drive msb60 200
vmsb61 msb61_drive 0 0
rmsb61 msb61_drive msb61 200
vmsb62 msb62_drive 0 0
rmsb62 msb62_drive msb62 200
vlsb0 lsb0_drive 0 0
rlsb0 lsb0_drive lsb0 200
vlsb1 lsb1_drive 0 0
rlsb1 lsb1_drive lsb1 200
vlsb2 lsb2_drive 0 0
rlsb2 lsb2_drive lsb2 200
vlsb3 lsb3_drive 0 0
rlsb3 lsb3_drive lsb3 200

* oscillator
xdco ckv_p ckv_n band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30 trim0 trim1 trim2 msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14 msb15 msb16 msb17 msb18 msb19 msb20 msb21 msb22 msb23 msb24 msb25 msb26 msb27 msb28 msb29 msb30 msb31 msb32 msb33 msb34 msb35 msb36 msb37 msb38 msb39 msb40 msb41 msb42 msb43 msb44 msb45 msb46 msb47 msb48 msb49 msb50 msb51 msb52 msb53 msb54 msb55 msb56 msb57 msb58 msb59 msb60 msb61 msb62 lsb0 lsb1 lsb2 lsb3 vbn vcc_dco vdd_dco 0 dco

* start with a 1 fC kick into a stage 1 collector
ikick xdco.xcore.col1_p 0 pulse(0 100u 5p 10p 10p 1p 1)

* loads, one divider cell input and the output buffer, 100 um of ckv
cwire_ckv_p ckv_p 0 17f
cwire_ckv_n ckv_n 0 17f
vdivhigh div_high 0 {vcc}
vdivlow div_low 0 {vcc-0.3}
rdivmp div_low div_mi_p 1k
rdivmn div_high div_mi_n 1k
rdivpp div_low div_p_p 1k
rdivpn div_high div_p_n 1k
xdivider ckv_p ckv_n div_mi_p div_mi_n div_p_p div_p_n div_out_p div_out_n div_mo_p div_mo_n vbn vcc 0 mmd_cml_cell scale=1
xbuffer ckv_p ckv_n out_p out_n vbn vcc 0 out_buffer
xcloadp out_p 0 cap_cmim w=8.1u l=8.1u
xcloadn out_n 0 cap_cmim w=8.1u l=8.1u

.csparam code_high={vdd}
.option method=trap rshunt=1e12

.control
set num_threads=1

* range trim code 2 and fine code 1023
alter vtrim1 dc=$&code_high
let line = 0
while line < 63
  alter vmsb$&line dc=$&code_high
  let line = line + 1
end
let line = 0
while line < 4
  alter vlsb$&line dc=$&code_high
  let line = line + 1
end

foreach band 16 31
  echo "vce: band $band at fine code 1023"
  let line = 0
  while line < 31
    if line < $band
      alter vband$&line dc=$&code_high
    else
      alter vband$&line dc=0
    end
    let line = line + 1
  end
  tran 3p 4n 0 3p

  * largest VCE of the ring pair after 2 ns
  * The emitter nodes carry the names that extraction gives them in the drawn core.
  let settled = time ge 2n
  let vce = vector(6)
  let vce[0] = vecmax((v(xdco.xcore.col1_p) - v(xdco.xcore.xstage1_emit)) * settled)
  let vce[1] = vecmax((v(xdco.xcore.col1_n) - v(xdco.xcore.xstage1_emit)) * settled)
  let vce[2] = vecmax((v(xdco.xcore.col2_p) - v(xdco.xcore.xstage2_emit)) * settled)
  let vce[3] = vecmax((v(xdco.xcore.col2_n) - v(xdco.xcore.xstage2_emit)) * settled)
  let vce[4] = vecmax((v(xdco.xcore.col3_p) - v(xdco.xcore.xstage3_emit)) * settled)
  let vce[5] = vecmax((v(xdco.xcore.col3_n) - v(xdco.xcore.xstage3_emit)) * settled)
  let worst = vecmax(vce)

  * check that the ring runs
  let diff = v(ckv_p) - v(ckv_n)
  let swing = vecmax(diff * settled - 10 * (1 - settled)) - vecmin(diff * settled + 10 * (1 - settled))
  echo "vce: band $band gives $&worst V with $&swing V of ckv swing"
  if swing lt 0.2
    echo "vce: the ring stands still at band $band"
  else
    echo "ring_vce_v_band$band = $&worst"
  end
end
.endc

.end
