Multi-modulus divider ratio, delay and release

.include spice/divider.sp

.param fck=3e9 seq=1 run_at=6.5n vdd=1.2 vcc=2.5

* supplies
* VCC is steady for the bias, the CML cells and the DCO stand-in, so vbn never feeds unpowered tails. VDD ramps
* from zero, so the CMOS latches and flops start from a trivial operating point.
vvcc_div vcc_div 0 {vcc}
vvdd_div vdd_div 0 pwl(0 0 2n {vdd})
vvdd_load vdd_load 0 pwl(0 0 2n {vdd})
vvcc_dco vcc_dco 0 {vcc}
vvcc_bias vcc_bias 0 {vcc}

* bias
xbias vbn vcc_bias 0 bias_ptat

* DCO stand-in, CML levels from VCC less 1.2 V to VCC less 0.9 V, 50 ohm and 30 ps edges
vckp ckv_p_src vcc_dco pulse(-1.2 -0.9 0 30p 30p {0.5/fck-30p} {1/fck})
vckn ckv_n_src vcc_dco pulse(-0.9 -1.2 0 30p 30p {0.5/fck-30p} {1/fck})
rckp ckv_p_src ckv_p 50
rckn ckv_n_src ckv_n 50
* 100 um from the DCO at 0.17 fF/um
cwire_ckv_p ckv_p 0 17f
cwire_ckv_n ckv_n 0 17f

* reference clock, 125 MHz with rising edges at 2.4 ns, 10.4 ns and on
vref ref_src 0 pulse(0 {vdd} 2.375n 50p 50p 3.95n 8n)
rref ref_src ref_clk 100

* run_in rises after the falling edge at 6.4 ns and is loaded at 10.4 ns
* The 5.0 GHz part raises it at once and releases at 2.4 ns.
vrun run_src 0 pwl(0 0 {run_at} 0 {run_at+50p} {vdd})
rrun run_src run_in 100

* divider under test
xdiv ckv_p ckv_n ref_clk p_in0 p_in1 p_in2 p_in3 run_in div_out vbn vcc_div vdd_div 0 divider

* div_out load, the window latch and 200 um to the detector and the logic
xwindow div_out ref_clk div_win div_win_n vdd_load 0 window_latch
cwire_div_out div_out 0 34f

* ratio sequence from the bench logic
* A single threshold in the bridges keeps unknown states, and with them double clock edges, out of the flops.
* Each flop holds one division, so the program word changes 1 ns after each rising edge of div_out, as the
* modulator does. The register sits at its first position while run_in is low.
.model edge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model token_flop d_dff(clk_delay=1n set_delay=1p reset_delay=1p)
.model token_or d_or(rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model low d_pulldown(load=1f)
.model level_out dac_bridge(out_low=0 out_high={seq*vdd} t_rise=50p t_fall=50p)
adiv [div_out] [div_d] edge_in
arun [run_in] [run_d] edge_in
ahold run_d hold_d invert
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

.control
set num_threads=1
save v(div_out) v(ref_clk) v(ckv_p) v(ckv_n) i(vvcc_div) i(vvdd_div)
save v(xdiv.clock2_p) v(xdiv.clock2_n) v(xdiv.clock3_p) v(xdiv.clock3_n) v(xdiv.clock4_p) v(xdiv.clock4_n) v(xdiv.clock4)

compose ratios values 18 27 18 26 19 25 20 24 21 23 22
let nratio = length(ratios)

foreach part 1 2

  * run the part
  setplot const
  if $part = 1
    let fck = 3e9
    let release = 10.4e-9
    let first = 1
    let ndiv = nratio + 1
    let span = 18 + nratio * mean(ratios) + 9
    let steps = 50
    echo "divider: ratio sequence at 3.0 GHz"
  else
    alterparam fck=5e9
    alterparam run_at=0.1n
    reset
    let fck = 5e9
    let release = 2.4e-9
    let first = 2
    let ndiv = 6
    let span = 18 + 27 + 18 + 26 + 19 + 9
    let steps = 100
    echo "divider: first five ratios at 5.0 GHz"
  end
  * The fast part takes 100 steps a cycle. At 50, Newton diverged in a cell 1 latch at a ref_clk edge at
  * the slow corner, where the latch inputs sit 0.3 V into saturation.
  let period = 1 / fck
  let step = period / steps
  let stop = release + span * period
  tran $&step $&stop 0 $&step

  * find the rising edges of div_out after the release
  let tt = time
  let vd = v(div_out)
  let vr = v(ref_clk)
  let qvcc = integ(i(vvcc_div))
  let qvdd = integ(i(vvdd_div))
  let npts = length(tt)
  let edge = vector(40)
  let edge_at = vector(40)
  let edge_qvcc = vector(40)
  let edge_qvdd = vector(40)
  let nedge = 0
  let ref_edge = 0
  let i = 1
  while i < npts
    if tt[i] > release - 1e-9
      if vr[i-1] < 0.6
        if vr[i] >= 0.6
          if ref_edge = 0
            let ref_edge = tt[i-1] + (0.6 - vr[i-1]) * (tt[i] - tt[i-1]) / (vr[i] - vr[i-1])
          end
        end
      end
      if vd[i-1] < 0.6
        if vd[i] >= 0.6
          if nedge < 40
            let edge[nedge] = tt[i-1] + (0.6 - vd[i-1]) * (tt[i] - tt[i-1]) / (vd[i] - vd[i-1])
            let edge_at[nedge] = i
            let edge_qvcc[nedge] = qvcc[i]
            let edge_qvdd[nedge] = qvdd[i]
            let nedge = nedge + 1
          end
        end
      end
    end
    let i = i + 1
  end
  echo "divider: $&nedge rising edges of div_out after the release"

  * compare each division with the ratio asked for
  * ckv is an ideal clock, so the ckv edges between two div_out edges are their spacing in periods, rounded.
  * The 5.0 GHz part starts from a power-up state, so its first division is not judged.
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
      let release_error = (edge[0] - ref_edge) / period - ratios[0]
      echo "release_error_cycles = $&release_error"
    end

    * supply currents over the whole sequence
    if nedge > 1
      let last = nedge - 1
      let vcc_ma = -1e3 * (edge_qvcc[last] - edge_qvcc[0]) / (edge[last] - edge[0])
      let vdd_ma = -1e3 * (edge_qvdd[last] - edge_qvdd[0]) / (edge[last] - edge[0])
      echo "divider_vcc_ma = $&vcc_ma"
      echo "divider_vdd_ma = $&vdd_ma"
    end

    * delay, traced back from the fourth edge through every cell to the ckv edge that caused it
    * mo of the CMOS cell rises as its clock falls, its clock follows cell 3, and each CML cell output
    * moves on a rising edge of its clock.
    if nedge > 3
      let trace_4 = 0.6 - v(xdiv.clock4)
      let trace_3 = v(xdiv.clock4_n) - v(xdiv.clock4_p)
      let trace_2 = v(xdiv.clock3_p) - v(xdiv.clock3_n)
      let trace_1 = v(xdiv.clock2_p) - v(xdiv.clock2_n)
      let trace_0 = v(ckv_p) - v(ckv_n)
      let i = edge_at[3]
      let cause = edge[3]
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
                end
              end
            end
          end
        end
      end
      let delay_ps = 1e12 * (edge[3] - cause)
      echo "div_delay_ps = $&delay_ps"
    end
  end
end
.endc

.end
