Output buffer duty cycle and swing at 3.2 GHz, driven by the DCO

.include spice/dco.sp

* supplies
* The dco instance has more than 99 nodes, and ngspice replaces a node name that
* matches a parameter (vcc, vdd) from the 100th node on, so its supply nets have other names.
vsupply vcc 0 {vcc}
vdco vcc_dco 0 {vcc}
vlogic vdd_dco 0 {vdd}
vbufmeter vcc buffer_vcc 0
xbias vbn vcc 0 bias_ptat

* code drivers, 1.2 V sources behind 200 ohm, set between runs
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

* Start each run with a 20 fC kick into a stage 1 collector, which stands in for the noise of a real ring.
* It is large enough that the ring is at full swing within 0.5 ns.
ikick xdco.xcore.col1_p 0 pulse(0 2m 5p 10p 10p 1p 1)

* divider cell 1 on ckv, dividing by two with static program and modulus inputs
vdivhigh div_high 0 {vcc}
vdivlow div_low 0 {vcc-0.3}
rdivmp div_low div_mi_p 1k
rdivmn div_high div_mi_n 1k
rdivpp div_low div_p_p 1k
rdivpn div_high div_p_n 1k
xdivider ckv_p ckv_n div_mi_p div_mi_n div_p_p div_p_n div_out_p div_out_n div_mo_p div_mo_n vbn vcc 0 mmd_cml_cell scale=1

* 100 um of ckv from the DCO to the buffer and the divider at 0.17 fF/um
cwire_ckv_p ckv_p 0 17f
cwire_ckv_n ckv_n 0 17f

* buffer with 100 fF per side
xbuffer ckv_p ckv_n out_p out_n vbn buffer_vcc 0 out_buffer
xcloadp out_p 0 cap_cmim w=8.1u l=8.1u
xcloadn out_n 0 cap_cmim w=8.1u l=8.1u

* known-answer waveform for the duty measurement, 40% high at 3.2 GHz
vcheck check 0 pulse(-0.3 0.3 0 40p 40p 85p 312.5p)
rcheck check 0 1k

* start codes of the search
.include benches/buffer_table.inc

.csparam code_high={vdd}
* A 1 Tohm shunt on every node lets the operating point converge in every mismatch sample, where a switched-off band
* leg can leave a node without a dc path in the first solver steps. The direct Newton solve did not converge in any
* run of this deck, so gmin stepping starts at once. Its larger first steps, with at most 20 iterations a step, took
* about 40% fewer iterations than the defaults to the same solution.
.option method=trap rshunt=1e12 noopiter itl2=20 gminfactor=100

.control
set num_threads=1

* pick the table entry nearest the deck's temperature
let deck_temp = $temp
let entry = 0
let index = 1
while index < table_entries
  if abs(table_temp_$&index - deck_temp) < abs(table_temp_$&entry - deck_temp)
    let entry = index
  end
  let index = index + 1
end
let table_ghz = table_ghz_$&entry
let early_ratio = table_early_$&entry
let lsb_ghz = table_lsb_ghz_$&entry
let lsb_per_band = table_band_ghz_$&entry / lsb_ghz
let entry_temp = table_temp_$&entry

* Look for a code within 16 MHz of 3.2 GHz. On typical sample 1 the output duty moved by less than 0.03% from
* 3.05 to 3.40 GHz. The first run is short and only measures the frequency at the table's start code. Every later run
* is a full measurement at the code of a secant step, and the first one inside the tolerance ends the search.
* As in the loop's search, a trim step is four band units and 4 trim + band is one coarse code of 0 to 59.
* A position counts fine LSB (the coarse code times the table's LSB per band, plus the fine code). It is set
* as the nearest coarse code with the rest in fine code, at trim 2 wherever the band reaches.
let trim = 2
let band = table_band_$&entry
let fine = 512
let position = (4 * trim + band) * lsb_per_band + fine
let last_position = -1
let last_ghz = 0
let runs = 0
let searching = 1
let accepted = 0
echo "buffer: search from trim 2 band $&band fine 512, table entry for $&entry_temp C"
while searching > 0

  * set a binary trim, a thermometer band, 16 LSB an MSB line and binary LSB lines
  let rest = trim
  let line = 0
  while line < 3
    let level = code_high * (rest - 2 * floor(rest / 2))
    alter vtrim$&line dc=$&level
    let rest = floor(rest / 2)
    let line = line + 1
  end
  let line = 0
  while line < 31
    let level = code_high * (line lt band)
    alter vband$&line dc=$&level
    let line = line + 1
  end
  let msb_count = floor(fine / 16)
  let line = 0
  while line < 63
    let level = code_high * (line lt msb_count)
    alter vmsb$&line dc=$&level
    let line = line + 1
  end
  let rest = fine - 16 * msb_count
  let line = 0
  while line < 4
    let level = code_high * (rest - 2 * floor(rest / 2))
    alter vlsb$&line dc=$&level
    let rest = floor(rest / 2)
    let line = line + 1
  end

  * Run at 6 ps steps, 52 a cycle at 3.2 GHz. The short run measures from 0.3 ns, after the first cycle, and
  * the full run measures 2 ns from 0.5 ns, when both outputs are at full swing.
  if runs = 0
    let start = 0.3n
    let run_end = 1.2n
    tran 6p 1.2n 0 6p
  else
    let start = 0.5n
    let run_end = 2.5n
    tran 6p 2.5n 0 6p
  end

  * Measure the high share of each waveform between its first rising zero crossing after the start and
  * its last one. Each time step contributes the linearly interpolated part of it above zero.
  let duty = vector(3)
  let cycles = vector(3)
  let frequency = vector(3)
  let k = 0
  foreach wave v(check) v(ckv_p)-v(ckv_n) v(out_p)-v(out_n)
    let vd = $wave
    let n = length(vd)
    let v0 = vd[0,n-2]
    let v1 = vd[1,n-1]
    let t0 = time[0,n-2]
    let t1 = time[1,n-1]
    let rise = (v0 lt 0) * (v1 ge 0) * (t0 ge start)
    let crossing = t0 + (t1 - t0) * (0 - v0) / (v1 - v0 + 1 - rise)
    let first = vecmin(crossing * rise + 1 - rise)
    let last = vecmax(crossing * rise)
    let inside = (t1 gt first) * (t1 le last)
    let above = (v0 + abs(v0) + v1 + abs(v1)) / (2 * (abs(v0) + abs(v1)) + 1e-30)
    let duty[k] = 100 * mean(above * (t1 - t0) * inside) * length(inside) / (last - first)
    let cycles[k] = mean(rise) * length(rise) - 1
    let frequency[k] = cycles[k] / (last - first)
    let k = k + 1
  end

  * average supply current over the same window
  let i0 = i(vbufmeter)[0,n-2]
  let i1 = i(vbufmeter)[1,n-1]
  let run_supply = 1e3 * mean((i0 + i1) * (t1 - t0) * inside) * length(inside) / (2 * (last - first))

  * smallest peak-to-peak swing of the two outputs after the start
  let settled = time ge start
  let swings = vector(2)
  let swings[0] = vecmax(v(out_p) * settled) + vecmax(-v(out_p) * settled - 10 * (1 - settled))
  let swings[1] = vecmax(v(out_n) * settled) + vecmax(-v(out_n) * settled - 10 * (1 - settled))
  let run_swing = 1e3 * vecmin(swings)
  let run_stop = time[length(time) - 1]
  let run_ghz = 1e-9 * frequency[1]

  * keep this run's figures and free its waveforms
  setplot const
  let run_ghz = tran1.run_ghz
  let run_cycles = tran1.cycles[1]
  let run_out_cycles = tran1.cycles[2]
  let run_duty = tran1.duty[2]
  let run_ckv_duty = tran1.duty[1]
  let run_check = tran1.duty[0]
  let run_swing = tran1.run_swing
  let run_supply = tran1.run_supply
  let run_stop = tran1.run_stop
  destroy all

  * The short run reads its frequency early in the start transient, so it is scaled to the full run's window
  * by the ratio of the two at the table's nominal corner.
  if runs = 0
    let run_ghz = run_ghz / early_ratio
  end
  echo "buffer: trim $&trim band $&band fine $&fine runs at $&run_ghz GHz"
  let runs = runs + 1

  * accept a full run inside the tolerance that covered its whole window
  if (runs gt 1) and (abs(run_ghz - 3.2) le 0.016) and (run_stop ge run_end - 1p) and (run_out_cycles ge 4)
    let accepted = 1
    let searching = 0
  end
  if run_cycles lt 1
    echo "buffer: ckv did not toggle at trim $&trim band $&band fine $&fine"
    let searching = 0
  end

  * Step by the table's slope, scaled to this sample, or by the slope between the last two runs once it is
  * known and within a factor of 4 of that.
  if searching > 0
    let slope = lsb_ghz * run_ghz / table_ghz
    if (last_position ge 0) and (position ne last_position)
      let measured = (run_ghz - last_ghz) / (position - last_position)
      if (measured gt slope / 4) and (measured lt slope * 4)
        let slope = measured
      end
    end
    let last_position = position
    let last_ghz = run_ghz
    let aim = position + (3.2 - run_ghz) / slope
    let coarse = floor((aim - 512) / lsb_per_band + 0.5)
    let coarse = coarse + (0 - coarse) * (coarse lt 0) + (59 - coarse) * (coarse gt 59)
    let trim = 2 + (floor((coarse - 28) / 4) - 2) * (coarse gt 39) + (floor(coarse / 4) - 2) * (coarse lt 8)
    let band = coarse - 4 * trim
    let fine = floor(aim - coarse * lsb_per_band + 0.5)
    let fine = fine + (0 - fine) * (fine lt 0) + (1023 - fine) * (fine gt 1023)
    let position = coarse * lsb_per_band + fine
    if position = last_position
      echo "buffer: the search cannot move from trim $&trim band $&band fine $&fine towards 3.2 GHz"
      let searching = 0
    end
    if runs ge 6
      echo "buffer: no code within 16 MHz of 3.2 GHz after 6 runs"
      let searching = 0
    end
  end
end

* report only a run inside the tolerance whose duty measurement met its 40% known answer
echo "buffer: $&runs runs"
if accepted = 1
  if abs(run_check - 40) gt 0.05
    echo "buffer: duty measurement failed its 40% known answer"
  else
    echo "dco_trim = $&trim"
    echo "dco_band = $&band"
    echo "dco_fine = $&fine"
    echo "duty_pct = $&run_duty"
    echo "ckv_duty_pct = $&run_ckv_duty"
    echo "f_ghz = $&run_ghz"
    echo "swing_mv = $&run_swing"
    echo "buffer_vcc_ma = $&run_supply"
  end
end
rusage time
.endc

.end
