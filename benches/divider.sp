Multi-modulus divider ratio, delay and release

.include spice/divider.sp

.param fck=3e9 seq=1 run_at=6.5n vdd=1.2 vcc=2.5

* corner of the drive table
.csparam key_vcc={vcc} key_vdd={vdd} key_mos={sg13g2_lv_pmos_ctl} key_res={rsh_rppd} key_cap={cap_cpara}
.csparam key_hbt={vbic_is}

* supplies
* VCC is steady for the bias, the CML cells and the DCO output stage, so vbn never feeds unpowered tails.
* VDD ramps from zero, so the CMOS latches and flops start from a trivial operating point.
vvcc_div vcc_div 0 {vcc}
vvdd_div vdd_div 0 pwl(0 0 2n {vdd})
vvdd_load vdd_load 0 pwl(0 0 2n {vdd})
vvcc_dco vcc_dco 0 {vcc}
vvcc_bias vcc_bias 0 {vcc}

* bias
xbias vbn vcc_bias 0 bias_ptat

* DCO output stage
* The stage 3 collectors are sines at the swing and common mode measured on the extracted DCO at this
* corner (benches/divider_drive.inc). The control block sets their levels and the sink bias.
vcol_p col3_p vcc_dco sin(-0.15 0.15 {fck} 0 0 0)
vcol_n col3_n vcc_dco sin(-0.15 0.15 {fck} 0 0 180)
vtail_bias tail_bias 0 1
xqop1 vcc_dco col3_p ckv_p 0 npn13G2 Nx=2
xqop2 vcc_dco col3_p ckv_p 0 npn13G2 Nx=2
xqop3 vcc_dco col3_p ckv_p 0 npn13G2 Nx=2
xqon1 vcc_dco col3_n ckv_n 0 npn13G2 Nx=2
xqon2 vcc_dco col3_n ckv_n 0 npn13G2 Nx=2
xqon3 vcc_dco col3_n ckv_n 0 npn13G2 Nx=2
xrcsop ckv_p sinkoc_p 0 rppd w=2u l=15u
xqsop sinkoc_p tail_bias sinko_p 0 npn13G2 Nx=2
xrsop sinko_p 0 0 rppd w=2u l=9u
xrcson ckv_n sinkoc_n 0 rppd w=2u l=15u
xqson sinkoc_n tail_bias sinko_n 0 npn13G2 Nx=2
xrson sinko_n 0 0 rppd w=2u l=9u

* output stage wiring, from the extracted dco_core
cext_ckv_p ckv_p 0 5.8f
cext_ckv_n ckv_n 0 5.86f
cext_ckv ckv_p ckv_n 0.25f
cext_col_p ckv_p col3_p 0.99f
cext_col_n ckv_n col3_n 0.99f
cext_sink_p ckv_p sinkoc_p 0.51f
cext_sink_n ckv_n sinkoc_n 0.51f
cext_sinkoc_p sinkoc_p 0 0.72f
cext_sinkoc_n sinkoc_n 0 0.77f
cext_sinko_p sinko_p 0 0.88f
cext_sinko_n sinko_n 0 0.89f

* ckv load
* 100 um of wire at 0.17 fF/um, and the switching pair of spice/out_buffer.sp with its tail, loads and rail
* The buffer's followers and 100 fF loads sit behind the pair and are left out to save CPU, so their bases
* are a capacitance on drive_p and drive_n. Keep this copy in line with the buffer.
cwire_ckv_p ckv_p 0 17f
cwire_ckv_n ckv_n 0 17f
xrbuf_rail vcc_bias buf_rail 0 rppd w=10u l=8.3u
xcbuf_rail buf_rail 0 cap_cmim w=26u l=26u
xrbuf_loadp buf_rail buf_drive_p 0 rppd w=4u l=7.3u
xrbuf_loadn buf_rail buf_drive_n 0 rppd w=4u l=7.3u
xqbuf_pairp1 buf_drive_n ckv_p buf_tail 0 npn13G2 Nx=1
xqbuf_pairp2 buf_drive_n ckv_p buf_tail 0 npn13G2 Nx=1
xqbuf_pairn1 buf_drive_p ckv_n buf_tail 0 npn13G2 Nx=1
xqbuf_pairn2 buf_drive_p ckv_n buf_tail 0 npn13G2 Nx=1
xqbuf_tail buf_tail vbn buf_tail_e 0 npn13G2 Nx=8
xrbuf_tail buf_tail_e 0 0 rppd w=8u l=7u
* two follower bases per side, about 4 fF
cbuf_follow_p buf_drive_p 0 4f
cbuf_follow_n buf_drive_n 0 4f

* reference clock, 125 MHz with rising edges at 2.4 ns, 10.4 ns and on
vref ref_src 0 pulse(0 {vdd} 2.375n 50p 50p 3.95n 8n)
rref ref_src ref_clk 100

* run_in rises after the falling edge at 6.4 ns and is loaded at 10.4 ns
* The 5.0 GHz part raises it at once and releases at 2.4 ns.
vrun run_src 0 pwl(0 0 {run_at} 0 {run_at+50p} {vdd})
rrun run_src run_in 100

* start of the bench's ratio sequence, with run_in
* The 5.0 GHz part starts it 0.2 ns before the release, together with the edge search, so that div_out
* edges while the divider powers up cannot advance the sequence.
varm arm 0 pwl(0 0 {run_at} 0 {run_at+50p} {vdd})

* divider under test
xdiv ckv_p ckv_n ref_clk p_in0 p_in1 p_in2 p_in3 run_in div_out vbn vcc_div vdd_div 0 divider

* div_out load, the input devices of spice/window_latch.sp and 200 um to the detector and the logic
* Only the first delay inverter and the set gate of the window latch see div_out, so the rest of the latch
* is left out to save CPU. The set gate's series partner takes sd1 in place of sd5, the same polarity.
* Keep this copy in line with the window latch.
xnwin_sd1 win_sd1 div_out 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpwin_sd1 win_sd1 div_out vdd_load vdd_load sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnwin_sa win_set_n div_out win_set_mid 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnwin_sb win_set_mid win_sd1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpwin_sa win_set_n div_out vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpwin_sb win_set_n win_sd1 vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the next inverter and the latch gates, as gate capacitance
cwin_sd1 win_sd1 0 1.5f
cwin_set_n win_set_n 0 2f
cwire_div_out div_out 0 34f

* ratio sequence from the bench logic
* A single threshold in the bridges keeps unknown states, and with them double clock edges, out of the flops.
* Each flop holds one division, so the program word changes 1 ns after each rising edge of div_out, as the
* modulator does. The register sits at its first position while arm is low.
.model edge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model token_flop d_dff(clk_delay=1n set_delay=1p reset_delay=1p)
.model token_or d_or(rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model low d_pulldown(load=1f)
.model level_out dac_bridge(out_low=0 out_high={seq*vdd} t_rise=50p t_fall=50p)
adiv [div_out] [div_d] edge_in
aarm [arm] [arm_d] edge_in
ahold arm_d hold_d invert
azero zero low
atoken0 zero div_d hold_d zero token0 token0_b token_flop
atoken1 token0 div_d zero hold_d token1 token1_b token_flop
atoken2 token1 div_d zero hold_d token2 token2_b token_flop
atoken3 token2 div_d zero hold_d token3 token3_b token_flop
atoken4 token3 div_d zero hold_d token4 token4_b token_flop
atoken5 token4 div_d zero hold_d token5 token5_b token_flop
atoken6 token5 div_d zero hold_d token6 token6_b token_flop
atoken7 token6 div_d zero hold_d token7 token7_b token_flop
atoken8 token7 div_d zero hold_d token8 token8_b token_flop
atoken9 token8 div_d zero hold_d token9 token9_b token_flop
atoken10 token9 div_d zero hold_d token10 token10_b token_flop
* program bits of the sequence 18 27 18 26 19 25 20 24 21 23 22
aor0 [token1 token4 token5 token8 token9] p0_d token_or
aor1 [token0 token1 token2 token3 token4 token9 token10] p1_d token_or
aor2 [token6 token8 token9 token10] p2_d token_or
aor3 [token1 token3 token5 token7] p3_d token_or
adac [p0_d p1_d p2_d p3_d] [p_src0 p_src1 p_src2 p_src3] level_out
rp0 p_src0 p_in0 100
rp1 p_src1 p_in1 100
rp2 p_src2 p_in2 100
rp3 p_src3 p_in3 100
* 50 um from the logic
cwire_p_in0 p_in0 0 8.5f
cwire_p_in1 p_in1 0 8.5f
cwire_p_in2 p_in2 0 8.5f
cwire_p_in3 p_in3 0 8.5f

.option method=trap
* A 1e12 ohm shunt on every node lets the first time point converge at the slow corner, where the
* cascoded bias first stage otherwise stops the transient at its start (doc/notes/divider-bench-bias-start.md).
.option rshunt=1e12

.control
set num_threads=1
save v(div_out) v(ref_clk) v(ckv_p) v(ckv_n) i(vvcc_div) i(vvdd_div)
save v(xdiv.clock2_p) v(xdiv.clock2_n) v(xdiv.clock3_p) v(xdiv.clock3_n) v(xdiv.clock4_p) v(xdiv.clock4_n) v(xdiv.clock4)

* look up the drive measured at this corner
.include $ROOT/benches/divider_drive.inc
let key = vector(7)
let key[0] = $temp
let key[1] = key_vcc
let key[2] = key_vdd
let key[3] = key_mos
let key[4] = key_res
let key[5] = key_cap
let key[6] = key_hbt
let row = -1
let index = 0
while index < drive_rows
  let match = vector(7)
  let match[0] = drive_temp[index]
  let match[1] = drive_vcc[index]
  let match[2] = drive_vdd[index]
  let match[3] = drive_sg13g2_lv_pmos_ctl[index]
  let match[4] = drive_rsh_rppd[index]
  let match[5] = drive_cap_cpara[index]
  let match[6] = drive_vbic_is[index]
  if maximum(abs(match - key)) < 1e-6
    let row = index
  end
  let index = index + 1
end
if row < 0
  echo divider: no DCO drive measured at this corner, with temp, vcc, vdd and model parameters $&key
  echo divider: run benches/gen/divider_drive.py at this corner
  quit 1
end

compose ratios values 18 27 18 26 19 25 20 24 21 23 22
let nratio = length(ratios)

foreach part 1 2

  * set the part
  setplot const
  if $part = 1
    let fck = 3e9
    let release = 10.4e-9
    let first = 1
    let ndiv = nratio + 1
    let span = 18 + nratio * mean(ratios) + 9
    let steps = 50
    let col_swing = drive_middle_col_swing[row]
    let col_drop = drive_middle_col_drop[row]
    let sink_bias = drive_middle_tail_bias[row]
    let ckv_swing = drive_middle_ckv_swing[row]
    echo "divider: ratio sequence at 3.0 GHz"
  else
    alter @vrun[pwl] = [ 0 0 0.1e-9 0 0.15e-9 $&key_vdd ]
    alter @varm[pwl] = [ 0 0 2.2e-9 0 2.201e-9 $&key_vdd ]
    let fck = 5e9
    let release = 2.4e-9
    let first = 2
    let ndiv = 6
    let span = 18 + 18 + 27 + 18 + 26 + 19 + 9
    let steps = 50
    let col_swing = drive_middle_col_swing[row]
    let col_drop = drive_middle_col_drop[row]
    let sink_bias = drive_middle_tail_bias[row]
    let ckv_swing = drive_middle_ckv_swing[row]
    if drive_top_col_swing[row] < col_swing
      let col_swing = drive_top_col_swing[row]
      let col_drop = drive_top_col_drop[row]
      let sink_bias = drive_top_tail_bias[row]
      let ckv_swing = drive_top_ckv_swing[row]
    end
    echo "divider: first five ratios at 5.0 GHz"
  end

  * set the DCO drive
  let level = -col_drop
  let amplitude = col_swing / 2
  alter @vcol_p[sin] = [ $&level $&amplitude $&fck 0 0 0 ]
  alter @vcol_n[sin] = [ $&level $&amplitude $&fck 0 0 180 ]
  alter vtail_bias dc=$&sink_bias
  echo "divider: stage 3 collectors $&col_swing V peak to peak, $&col_drop V below VCC, sink bias $&sink_bias V"

  * run the part
  * Both parts take 50 steps a cycle, the least that the ratio parts need. At 100 the 5.0 GHz part stopped
  * in the modulus shifter tail.
  let period = 1 / fck
  let step = period / steps
  let stop = release + span * period
  tran $&step $&stop 0 $&step

  * check ckv against the DCO
  let settle_at = release - 1e-9
  let ckv_high = -1
  let ckv_low = -1
  meas tran ckv_high max v(ckv_p) from=$&settle_at to=$&release > /dev/null
  meas tran ckv_low min v(ckv_p) from=$&settle_at to=$&release > /dev/null
  let ckv_bench = ckv_high - ckv_low
  echo "divider: ckv $&ckv_bench V peak to peak per side, $&ckv_swing V on the DCO"

  * find the rising edges of div_out after the release
  let search_at = release - 0.2e-9
  let ref_edge = -1
  meas tran ref_edge when v(ref_clk)=0.6 rise=1 td=$&search_at > /dev/null
  let edge = vector(ndiv) - 1
  let nedge = 0
  let k = 0
  while k < ndiv
    let found = -1
    let count = k + 1
    meas tran found when v(div_out)=0.6 rise=$&count td=$&search_at > /dev/null
    if found > 0
      let edge[k] = found
      let nedge = k + 1
    else
      break
    end
    let k = k + 1
  end
  echo "divider: $&nedge rising edges of div_out after the release"

  * compare each division with the ratio asked for
  * ckv has a fixed period, so the ckv edges between two div_out edges are their spacing in periods, rounded.
  * The 5.0 GHz part starts from a power-up state, so its first division, the second 18, is not judged.
  let errors = 0
  let k = first
  while k < ndiv
    if k < nedge
      let count = floor((edge[k] - edge[k-1]) / period + 0.5)
      let asked = ratios[k-1]
      if count <> asked
        let errors = errors + 1
      end
    else
      let errors = errors + 1
    end
    let k = k + 1
  end

  if $part = 2
    echo "top_ratio_errors = $&errors"
  else
    echo "ratio_errors = $&errors"

    * release error, in ckv periods
    if nedge > 0
      if ref_edge > 0
        let release_error = (edge[0] - ref_edge) / period - ratios[0]
        echo "release_error_cycles = $&release_error"
      end
    end

    * supply currents over the whole sequence
    if nedge > 1
      let last = nedge - 1
      let from = edge[0]
      let to = edge[last]
      let qvcc = 0
      let qvdd = 0
      meas tran qvcc integ i(vvcc_div) from=$&from to=$&to > /dev/null
      meas tran qvdd integ i(vvdd_div) from=$&from to=$&to > /dev/null
      let vcc_ma = -1e3 * qvcc / (to - from)
      let vdd_ma = -1e3 * qvdd / (to - from)
      echo "divider_vcc_ma = $&vcc_ma"
      echo "divider_vdd_ma = $&vdd_ma"
    end

    * delay, traced back from the fourth edge through every cell to the ckv edge that caused it
    * mo of the CMOS cell rises as its clock falls, its clock follows cell 3, and each CML cell output
    * moves on a rising edge of its clock.
    if nedge > 3
      let tt = time
      let cause = edge[3]
      let after = tt gt cause
      let i = length(tt) - floor(mean(after) * length(tt) + 0.5)
      let trace_4 = 0.6 - v(xdiv.clock4)
      let trace_3 = v(xdiv.clock4_n) - v(xdiv.clock4_p)
      let trace_2 = v(xdiv.clock3_p) - v(xdiv.clock3_n)
      let trace_1 = v(xdiv.clock2_p) - v(xdiv.clock2_n)
      let trace_0 = v(ckv_p) - v(ckv_n)
      let traced = 0
      foreach stage trace_4 trace_3 trace_2 trace_1 trace_0
        let trace = $stage
        let found = 0
        while found = 0
          let i = i - 1
          if i < 1
            let found = 1
          else
            if trace[i-1] < 0
              if trace[i] >= 0
                if tt[i] <= cause
                  let cause = tt[i-1] - trace[i-1] * (tt[i] - tt[i-1]) / (trace[i] - trace[i-1])
                  let found = 1
                  let traced = traced + 1
                end
              end
            end
          end
        end
      end
      if traced = 5
        let delay_ps = 1e12 * (edge[3] - cause)
        echo "div_delay_ps = $&delay_ps"
      end
    end
  end
end
rusage time
.endc

.end
