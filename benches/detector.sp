Bang-bang detector decision sweep

.include spice/detector.sp

.param pre_time=0.5n late_time=50n late_amp=0 test_time=9n test_ps=0
.csparam vddc={vdd}

* supplies
vdet vdd_det 0 {vdd}
vlog vdd_log 0 {vdd}

* reference, 125 MHz through 50 ohm with 50 ps edges
* It starts high and falls at 0.3 ns to clear the window latch before the first decision.
vref ref_src 0 pwl(0 {vdd} 0.275n {vdd} 0.325n 0 1.975n 0 2.025n {vdd} 5.975n {vdd} 6.025n 0
+ 9.975n 0 10.025n {vdd} 13.975n {vdd} 14.025n 0)
rref ref_src ref_in 50

* div_out stand-in for the divider CMOS cell
* Three single pulses in series: a preset pulse that sets the decision before the one under test, an
* optional pulse in the previous late window that the ref_clk fall must clear, and the pulse under test.
vdiv_pre div_a 0 pulse(0 {vdd} {pre_time} 40p 40p 2.7n 100n)
vdiv_late div_b div_a pulse(0 {late_amp*vdd} {late_time} 40p 40p 2.7n 100n)
vdiv_test div_src div_b pulse(0 {vdd} {test_time+test_ps*1e-12} 40p 40p 2.7n 100n)
rdiv div_src div_out 300

* detector under test
xdet ref_in div_out ref_clk early vdd_det 0 detector

* ref_clk loads, retiming flop and logic clock input
xnrl1 ref_load1 ref_clk 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprl1 ref_load1 ref_clk vdd_log vdd_log sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnrl2 ref_load2 ref_clk 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprl2 ref_load2 ref_clk vdd_log vdd_log sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 200 um of wire at 0.1 fF/um to the flop and the logic
cwire_ref_clk ref_clk 0 20f

* early load, the logic input inverter
xnel early_load early 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xpel early_load early vdd_log vdd_log sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
* 50 um of wire at 0.1 fF/um to the logic
cwire_early early 0 5f

* trapezoidal steps of at most 10 ps, tight tolerance for sub-picosecond edges
.option method=trap reltol=1e-4 noinit

.control
set num_threads=1

* sweep points in ps, coarse across both windows and fine near the edge
compose sweep values (-3900) (-3000) (-2000) (-1000) (-500) (-200) (-100) (-20) (-5) (-1) (-0.1) 0.1 1 5 20 100 200 500 1000 2000 3000 3900
let nsweep = length(sweep)
let nbisect = 11
let njob = 1 + nsweep + 2 * nbisect + 2

* nominal edge times, refined by the first run
let ref_rise0 = 2.04e-9
let ref_rise1 = 10.04e-9
let div_lag = 25e-12

* results
let errors = 0
let low = -50
let high = 50
let offset_low = -50
let offset_high = 50
let switch_after_early = 0
let switch_after_late = 0
let threshold_after_early = 0
let threshold_after_late = 0
let valid = 0
let resolve = 0
let supply = 0
let ref_delay = 0
let div_cap = 0

let job = 0
while job < njob

  * pick the offset and the preset decision
  let bisecting = 0
  let resolving = 0
  if job = 0
    let offset = -1000
  else
    if job le nsweep
      let offset = sweep[job - 1]
    else
      if job le nsweep + 2 * nbisect
        let bisecting = 1
        let offset = (low + high) / 2
      else
        let resolving = 1
        if job = njob - 2
          let offset = switch_after_late - 0.1
        else
          let offset = switch_after_early + 0.1
        end
      end
    end
  end
  let expect = offset lt 0
  if resolving = 1
    let expect = job = njob - 2
  end
  let preset = 1 - expect
  if bisecting = 1
    let preset = job le nsweep + nbisect
  end

  * place the div_out pulses
  if preset = 1
    let pre_start = ref_rise0 - 1.5e-9 - div_lag
  else
    let pre_start = ref_rise0 + 1e-9 - div_lag
  end
  let late_amp = offset gt 1300
  let late_start = ref_rise0 + offset * 1e-12 - div_lag
  let test_start = ref_rise1 - div_lag
  alterparam pre_time = $&pre_start
  alterparam late_amp = $&late_amp
  alterparam late_time = $&late_start
  alterparam test_time = $&test_start
  alterparam test_ps = $&offset

  * Record the CPU of the last run, because reset clears it
  rusage time
  reset

  tran 10p 14.3n 0 10p

  * edge times and the two decisions
  meas tran t_ref0 when v(ref_clk)=0.6 rise=1 > /dev/null
  meas tran t_ref1 when v(ref_clk)=0.6 rise=2 > /dev/null
  meas tran t_fall0 when v(ref_clk)=0.6 fall=2 > /dev/null
  meas tran t_fall1 when v(ref_clk)=0.6 fall=3 > /dev/null
  let div_from = test_start + offset * 1e-12 - 100e-12
  meas tran t_div when v(div_out)=0.6 rise=1 from=$&div_from > /dev/null
  meas tran early_pre find v(early) at=$&t_fall0 > /dev/null
  meas tran early_test find v(early) at=$&t_fall1 > /dev/null

  * settling of early after the decision edge
  let settle = -1
  let flipped = abs(early_test - early_pre) gt vddc / 2
  if flipped = 1
    if early_test gt vddc / 2
      let level = 0.9 * vddc
      meas tran t_early when v(early)=$&level rise=1 from=$&t_ref1 > /dev/null
    else
      let level = 0.1 * vddc
      meas tran t_early when v(early)=$&level fall=1 from=$&t_ref1 > /dev/null
    end
    let settle = t_early - t_ref1
  end

  * first run calibrates edges and measures supply and loads
  if job = 0
    meas tran t_refin when v(ref_in)=0.6 rise=2 > /dev/null
    let from_time = t_fall0 - 0.2e-9
    let to_time = t_fall1 - 0.2e-9
    meas tran idd avg i(vdet) from=$&from_time to=$&to_time > /dev/null
    let from_time = div_from - 100e-12
    let to_time = div_from + 400e-12
    meas tran qdiv integ i(vdiv_test) from=$&from_time to=$&to_time > /dev/null
  end

  let decision = early_test gt vddc / 2
  let preset_seen = early_pre gt vddc / 2
  let measured = (t_div - t_ref1) * 1e12
  let ref0 = t_ref0
  let ref1 = t_ref1
  let lag = t_div - test_start - offset * 1e-12
  let refin = 0
  let idd_run = 0
  let qdiv_run = 0
  if job = 0
    let refin = t_refin
    let idd_run = idd
    let qdiv_run = qdiv
  end
  setplot const

  * bookkeeping
  if job = 0
    let ref_rise0 = tran1.ref0
    let ref_rise1 = tran1.ref1
    let div_lag = tran1.lag
    let supply = -1e6 * tran1.idd_run
    let ref_delay = (tran1.ref1 - tran1.refin) * 1e12
    let div_cap = -1e15 * tran1.qdiv_run / vddc
    echo calibration: ref_clk rises at $&ref_rise1 s, div_out lags its source by $&div_lag s
  else
    if bisecting = 1
      if tran1.decision = 1
        let low = offset
        let offset_low = tran1.measured
      else
        let high = offset
        let offset_high = tran1.measured
      end
      echo bisection after early $&preset: $&tran1.measured ps gives early $&tran1.decision
      if job = nsweep + nbisect
        let switch_after_early = (low + high) / 2
        let threshold_after_early = (offset_low + offset_high) / 2
        let low = -50
        let high = 50
        let offset_low = -50
        let offset_high = 50
      end
      if job = nsweep + 2 * nbisect
        let switch_after_late = (low + high) / 2
        let threshold_after_late = (offset_low + offset_high) / 2
      end
    else
      if resolving = 1
        echo resolve: $&tran1.measured ps gives early $&tran1.decision, settled after $&tran1.settle s
        if tran1.settle lt 0
          let resolve = 99e-9
        else
          if tran1.settle gt resolve
            let resolve = tran1.settle
          end
        end
      else
        let wrong = 0
        if abs(offset) ge 5
          let wrong = (tran1.decision ne expect) + (tran1.preset_seen ne preset)
        end
        let errors = errors + wrong
        echo sweep: $&tran1.measured ps gives early $&tran1.decision, expected $&expect, preset $&tran1.preset_seen
        if abs(offset) = 1000
          if tran1.settle lt 0
            let valid = 99e-9
          else
            if tran1.settle gt valid
              let valid = tran1.settle
            end
          end
        end
      end
    end
  end
  destroy all
  let job = job + 1
end

* figures
let offset_ps = (threshold_after_early + threshold_after_late) / 2
let hysteresis_ps = threshold_after_early - threshold_after_late
let resolve_ns = resolve * 1e9
let early_valid_ns = valid * 1e9
echo "decision_errors = $&errors"
echo "offset_ps = $&offset_ps"
echo "hysteresis_ps = $&hysteresis_ps"
echo "resolve_ns = $&resolve_ns"
echo "detector_vdd_ua = $&supply"
echo "ref_delay_ps = $&ref_delay"
echo "early_valid_ns = $&early_valid_ns"
echo "div_out_cin_ff = $&div_cap"
rusage time
.endc

.end
