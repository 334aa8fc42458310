DCO band and fine tables
.include spice/dco.sp

* Supplies
* The DCO has its own VCC source so that its current can be read alone. Its supply
* nets are not named VCC or VDD, because ngspice replaces a node name that matches a
* parameter with the parameter's value from the 100th node of an instance line on,
* and the dco instance has 107 nodes.
vsupply VCC 0 {vcc}
vdco vcc_dco 0 {vcc}
vlogic vdd_dco 0 {vdd}

* Bias
xbias vbn VCC 0 bias_ptat

* Code drivers
* Every code line is a 1.2 V source behind 200 ohm, set between runs.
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

* Device under test
xdco ckv_p ckv_n band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30 trim0 trim1 trim2 msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14 msb15 msb16 msb17 msb18 msb19 msb20 msb21 msb22 msb23 msb24 msb25 msb26 msb27 msb28 msb29 msb30 msb31 msb32 msb33 msb34 msb35 msb36 msb37 msb38 msb39 msb40 msb41 msb42 msb43 msb44 msb45 msb46 msb47 msb48 msb49 msb50 msb51 msb52 msb53 msb54 msb55 msb56 msb57 msb58 msb59 msb60 msb61 msb62 lsb0 lsb1 lsb2 lsb3 vbn vcc_dco vdd_dco 0 dco

* Clock load
* Divider cell 1 and the output buffer load ckv as in the loop, with 100 um of wire.
* Cell 1 sees a static modulus and program word, so it divides by two.
cwire_ckv_p ckv_p 0 17f
cwire_ckv_n ckv_n 0 17f
xcell1 ckv_p ckv_n mod_p mod_n prog_p prog_n half_p half_n mod_out_p mod_out_n vbn VCC 0 mmd_cml_cell scale=1
xbuffer ckv_p ckv_n clk_out_p clk_out_n vbn VCC 0 out_buffer

* Cell 1 inputs and outputs
* The modulus and program inputs sit at CML levels behind 1 kohm. Cell 2 and the
* buffer output pins are replaced by their load capacitance.
vmod_p mod_src_p VCC -0.3
vmod_n mod_src_n VCC 0
vprog_p prog_src_p VCC -0.3
vprog_n prog_src_n VCC 0
rmod_p mod_src_p mod_p 1k
rmod_n mod_src_n mod_n 1k
rprog_p prog_src_p prog_p 1k
rprog_n prog_src_n prog_n 1k
chalf_p half_p 0 15f
chalf_n half_n 0 15f
cclk_out_p clk_out_p 0 100f
cclk_out_n clk_out_n 0 100f

* Start kick
* The first run starts from the operating point alone. Later runs get a 2 fC pulse
* into a stage 1 collector, which stands in for the noise of a real ring and saves
* several cycles. The output followers isolate the ring too well for a kick on ckv.
ikick xdco.xcore.col1_p 0 pulse(0 0 5p 10p 10p 1p 1)

.csparam code_high={vdd}
.option method=trap klu

.control
set num_threads=1

* Run list
* Every band at fine 0 and 1023, then three more fine codes at band 16.
let runs = 67
let band_list = vector(runs)
let fine_list = vector(runs)
let freq = vector(runs) * 0
let index = 0
while index < 32
  let band_list[2*index] = index
  let fine_list[2*index] = 0
  let band_list[2*index+1] = index
  let fine_list[2*index+1] = 1023
  let index = index + 1
end
let band_list[64] = 16
let fine_list[64] = 16
let band_list[65] = 16
let fine_list[65] = 512
let band_list[66] = 16
let fine_list[66] = 1008
let dco_current = 0
let start_time = 0

* Set the nominal range trim
alter vtrim1 dc=$&code_high

let run = 0
while run < runs
  let band = band_list[run]
  let fine = fine_list[run]

  * Set the thermometer band code
  let line = 0
  while line < 31
    if line < band
      alter vband$&line dc=$&code_high
    else
      alter vband$&line dc=0
    end
    let line = line + 1
  end

  * Set the fine code, 16 LSB per MSB line
  let msb_count = floor(fine / 16)
  let lsb_value = fine - 16 * msb_count
  let line = 0
  while line < 63
    if line < msb_count
      alter vmsb$&line dc=$&code_high
    else
      alter vmsb$&line dc=0
    end
    let line = line + 1
  end
  let rest = lsb_value
  let line = 0
  while line < 4
    let level = (rest - 2 * floor(rest / 2)) * code_high
    alter vlsb$&line dc=$&level
    let rest = floor(rest / 2)
    let line = line + 1
  end

  * Size the run from a rough frequency guess
  let period = 1 / ((1.95 + 0.07 * band + 0.2 * fine / 1023) * 1e9)
  let step = period / 50
  if run = 0
    let stop = 10e-9
  else
    alter @ikick[pulse] = [ 0 100e-6 5e-12 10e-12 10e-12 1e-12 1 ]
    let stop = 0.4e-9 + 8 * period
  end
  tran $&step $&stop 0 $&step

  * Measure three periods after the ring has settled
  let diff = v(ckv_p) - v(ckv_n)
  let t_start = 0
  let t_first = 0
  let t_last = 0
  meas tran t_start when diff=0.1 cross=1
  let settle = t_start + 3 * period
  meas tran t_first when diff=0 rise=1 td=$&settle
  meas tran t_last when diff=0 rise=4 td=$&settle
  let freq[run] = 3 / (t_last - t_first) / 1e9
  if run = 0
    let start_time = t_start
  end
  if band = 16
    if fine = 512
      meas tran supply_mean avg i(vdco) from=$&t_first to=$&t_last
      let dco_current = -supply_mean
    end
  end
  let now = freq[run]
  echo "table band $&band fine $&fine ghz $&now"
  let run = run + 1
end

* Range and overlap
let f_low = freq[0]
let f_high = freq[63]
let overlap = 100
let faults = 0
let band = 0
while band < 31
  let low0 = freq[2*band]
  let high0 = freq[2*band+1]
  let low1 = freq[2*band+2]
  let high1 = freq[2*band+3]
  let share = 100 * (high0 - low1) / (high0 - low0)
  if share < overlap
    let overlap = share
  end
  if low1 <= low0
    let faults = faults + 1
  end
  if high1 <= high0
    let faults = faults + 1
  end
  let band = band + 1
end

* Fine steps at band 16
let fine_steps = vector(5)
let fine_steps[0] = freq[32]
let fine_steps[1] = freq[64]
let fine_steps[2] = freq[65]
let fine_steps[3] = freq[66]
let fine_steps[4] = freq[33]
let step_index = 0
while step_index < 4
  if fine_steps[step_index+1] <= fine_steps[step_index]
    let faults = faults + 1
  end
  let step_index = step_index + 1
end

* Figures
let band_step = 1000 * (freq[62] - freq[0]) / 31
let fine_lsb = 1e6 * (freq[33] - freq[32]) / 1023
let current_ma = 1000 * dco_current
let start_ns = 1e9 * start_time
echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"
echo "overlap_pct = $&overlap"
echo "monotonic_faults = $&faults"
echo "band_step_mhz = $&band_step"
echo "fine_lsb_khz = $&fine_lsb"
echo "dco_vcc_ma = $&current_ma"
echo "start_ns = $&start_ns"
.endc
.end
