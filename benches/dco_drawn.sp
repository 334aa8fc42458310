DCO range on the drawn cells
.include spice/dco.sp
.include spice/bias_ptat.sp
.include spice/mmd_cml_cell.sp
.include spice/out_buffer.sp
.include benches/dco_fixture.inc

.csparam code_high={vdd}
.csparam guess_base={guess_base} guess_band={guess_band} guess_fine={guess_fine}
.option method=trap

.control
set num_threads=1

* Search codes and fine codes of the two ends
* Code 0 is trim 0, band 0, fine 0 and code 59 is trim 7, band 31, fine 1023, so every code
* line is low in the first run and high in the second.
let code_list = vector(2)
let fine_list = vector(2)
let code_list[0] = 0
let fine_list[0] = 0
let code_list[1] = 59
let fine_list[1] = 1023
let freq = vector(2) * 0

let run = 0
while run < 2
  let code = code_list[run]
  let fine = fine_list[run]

  * Set the trim, band and fine lines, all low or all high
  let level = code_high * run
  let line = 0
  while line < 3
    alter vtrim$&line dc=$&level
    let line = line + 1
  end
  let line = 0
  while line < 31
    alter vband$&line dc=$&level
    let line = line + 1
  end
  let line = 0
  while line < 63
    alter vmsb$&line dc=$&level
    let line = line + 1
  end
  let line = 0
  while line < 4
    alter vlsb$&line dc=$&level
    let line = line + 1
  end

  * Size the run from the frequency guess, which is written at range_trim 2
  let period = 1 / (guess_base + guess_band * (code - 8) + guess_fine * fine / 1023)
  let step = period / 50
  let stop = 0.25e-9 + 5.5 * period
  tran $&step $&stop 0 $&step

  * Measure two periods after the ring has settled
  let diff = v(ckv_p) - v(ckv_n)
  let t_start = 0
  let t_first = 0
  let t_last = 0
  meas tran t_start when diff=0.1 cross=1 > /dev/null
  let settle = t_start + 2 * period
  meas tran t_first when diff=0 rise=1 td=$&settle > /dev/null
  meas tran t_last when diff=0 rise=3 td=$&settle > /dev/null
  let freq[run] = 2 / (t_last - t_first) / 1e9
  let now = freq[run]
  echo "code $&code fine $&fine ghz $&now"
  let run = run + 1
end

let f_low = freq[0]
let f_high = freq[1]
echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"
rusage time
.endc
.end
