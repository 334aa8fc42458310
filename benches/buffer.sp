Output buffer duty cycle and swing at 3.2 GHz

.param period=312.5p

* supplies
vsupply vcc 0 {vcc}
vbufmeter vcc buffer_vcc 0
xbias vbn vcc 0 bias_ptat

* ckv stand-in with DCO levels through 50 ohm and 40 ps edges
vckp source_p 0 pulse({vcc-1.2} {vcc-0.9} 0 40p 40p {period/2-40p} {period})
vckn source_n 0 pulse({vcc-0.9} {vcc-1.2} 0 40p 40p {period/2-40p} {period})
rckp source_p ckv_p 50
rckn source_n ckv_n 50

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

* known-answer waveform for the duty measurement, 40% high
vcheck check 0 pulse(-0.3 0.3 0 40p 40p {0.4*period-40p} {period})
rcheck check 0 1k

.control
set num_threads=1
echo "buffer: transient, 3 ns to settle and 5 ns measured"
tran 0.5p 8n

* Measure the high share of each waveform between its first rising zero crossing after 3 ns and its last one. Each time step contributes the linearly interpolated part of it above zero.
let duty = vector(2)
let cycles = vector(2)
let frequency = vector(2)
let k = 0
foreach wave v(check) v(out_p)-v(out_n)
  let vd = $wave
  let n = length(vd)
  let v0 = vd[0,n-2]
  let v1 = vd[1,n-1]
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let rise = (v0 lt 0) * (v1 ge 0) * (t0 ge 3n)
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
let buffer_vcc_ma = 1e3 * mean((i0 + i1) * (t1 - t0) * inside) * length(inside) / (2 * (last - first))

* smallest peak-to-peak swing of the two outputs after settling
let settled = time ge 3n
let swings = vector(2)
let swings[0] = vecmax(v(out_p) * settled) + vecmax(-v(out_p) * settled - 10 * (1 - settled))
let swings[1] = vecmax(v(out_n) * settled) + vecmax(-v(out_n) * settled - 10 * (1 - settled))
let swing_mv = 1e3 * vecmin(swings)

* report only when the known answer holds and the output toggles
let duty_pct = duty[1]
let f_ghz = 1e-9 * frequency[1]
let stop = time[length(time) - 1]
if abs(duty[0] - 40) gt 0.05
  echo "buffer: duty measurement failed its 40% known answer"
else
  if (cycles[1] lt 10) or (stop lt 7.99n)
    echo "buffer: the run stopped early or the output did not toggle for 10 cycles"
  else
    echo "duty_pct = $&duty_pct"
    echo "f_ghz = $&f_ghz"
  end
end
echo "swing_mv = $&swing_mv"
echo "buffer_vcc_ma = $&buffer_vcc_ma"
.endc

.end
