DAC step
.include ../dco_fixture.spice

* Supplies
vdd vdd 0 {vdd}
vaux vdd_aux 0 {vdd}

* Band sources behind 1 kOhm
vb4 band4_src 0 dc 0
vb3 band3_src 0 dc 0
vb2 band2_src 0 dc 0
vb1 band1_src 0 dc 0
vb0 band0_src 0 dc 0
rb4 band4_src band4 1k
rb3 band3_src band3 1k
rb2 band2_src band2 1k
rb1 band1_src band1 1k
rb0 band0_src band0 1k

* Fine code sources with 100 ps edges behind 1 kOhm, as the logic's output bridge drives them
vf9 fine9_src 0 pulse(0 0 20n 100p 100p 1 2)
vf8 fine8_src 0 pulse(0 0 20n 100p 100p 1 2)
vf7 fine7_src 0 pulse(0 0 20n 100p 100p 1 2)
vf6 fine6_src 0 pulse(0 0 20n 100p 100p 1 2)
vf5 fine5_src 0 pulse(0 0 20n 100p 100p 1 2)
vf4 fine4_src 0 pulse(0 0 20n 100p 100p 1 2)
vf3 fine3_src 0 pulse(0 0 20n 100p 100p 1 2)
vf2 fine2_src 0 pulse(0 0 20n 100p 100p 1 2)
vf1 fine1_src 0 pulse(0 0 20n 100p 100p 1 2)
vf0 fine0_src 0 pulse(0 0 20n 100p 100p 1 2)
rf9 fine9_src fine9 1k
rf8 fine8_src fine8 1k
rf7 fine7_src fine7 1k
rf6 fine6_src fine6 1k
rf5 fine5_src fine5 1k
rf4 fine4_src fine4 1k
rf3 fine3_src fine3 1k
rf2 fine2_src fine2 1k
rf1 fine1_src fine1 1k
rf0 fine0_src fine0 1k

* Oscillator with its loads
xdco vdd 0 vdd_aux band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ibias_n ibias_p clk_out div_in dco_fixture

* Divider at ratio 16 as the restore's load
.include ../../spice/divider.spice
xratio_tie 0 0 vdd_aux vdd_aux ratio_hi ratio_lo sky130_fd_sc_hd__conb_1
xdivider vdd_aux 0 div_in ratio_hi ratio_lo ratio_lo ratio_lo ratio_lo div_clk divider
* cw_div_clk: the divider's output wire and the TDC input it meets, 10 fF
cw_div_clk div_clk 0 10f

* Start the ring off its balanced point
.ic v(xdco.xcore.n1)=0

.control
set num_threads=1
setplot const
let vsup = 0
let vhalf = 0
let t_step = 20e-9
let window = 20e-9
let t_start = 0
let tstop = 0
let tmax = 10e-12
let jobs = 40
let njobs = 0
let job_from = vector(jobs)*0
let job_to = vector(jobs)*0
let job_lsb_delay = vector(jobs)*0
let job_msb_delay = vector(jobs)*0
let band = 0
let code = 0
let code_from = 0
let code_to = 0
let level_from = 0
let level_to = 0
let delay = 0
let bit = 0
let weight = 0
let j = 0
let k = 0
let low = 0
let high = 0
let mid = 0
let f_mid = 0
let f_best = 0
let best = -1
let t_edge = -1
let t_first = -1
let t_last = -1
let edges = 0

echo "dac_step: operating point"
op
let vsup = v(vdd)
let vhalf = vsup/2

* Find the band whose code 512 lies nearest 1.0 GHz; a higher band code is slower
let low = 0
let high = 31
let f_best = 0
while low <= high
  let mid = floor((low + high)/2)
  let level_to = vsup*(mid - 2*floor(mid/2))
  alter vb0 dc = $&level_to
  let level_to = vsup*(floor(mid/2) - 2*floor(mid/4))
  alter vb1 dc = $&level_to
  let level_to = vsup*(floor(mid/4) - 2*floor(mid/8))
  alter vb2 dc = $&level_to
  let level_to = vsup*(floor(mid/8) - 2*floor(mid/16))
  alter vb3 dc = $&level_to
  let level_to = vsup*(floor(mid/16) - 2*floor(mid/32))
  alter vb4 dc = $&level_to
  let bit = 0
  while bit < 10
    let weight = 2^bit
    let level_to = vsup*(floor(512/weight) - 2*floor(512/(2*weight)))
    set source = vf{$&bit}
    alter @{$source}[pulse] = [ $&level_to $&level_to $&t_step 100p 100p 1 2 ]
    let bit = bit + 1
  end
  tran 20p 14n 0 20p
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(clk_out)=$&vhalf rise=2 td=6e-9
  meas tran t_last when v(clk_out)=$&vhalf rise=6 td=6e-9
  let f_mid = 0
  if t_first > 0
    if t_last > t_first
      let f_mid = 4/(t_last - t_first)
    end
  end
  let fmhz = f_mid/1e6
  echo "dac_step: band $&mid code 512 $&fmhz MHz"
  if abs(f_mid - 1e9) < abs(f_best - 1e9)
    let f_best = f_mid
    let best = mid
  end
  if f_mid > 1e9
    let low = mid + 1
  else
    let high = mid - 1
  end
  destroy all
end
let band = best
echo "band = $&band"
let level_to = vsup*(band - 2*floor(band/2))
alter vb0 dc = $&level_to
let level_to = vsup*(floor(band/2) - 2*floor(band/4))
alter vb1 dc = $&level_to
let level_to = vsup*(floor(band/4) - 2*floor(band/8))
alter vb2 dc = $&level_to
let level_to = vsup*(floor(band/8) - 2*floor(band/16))
alter vb3 dc = $&level_to
let level_to = vsup*(floor(band/16) - 2*floor(band/32))
alter vb4 dc = $&level_to

* Job list: static codes first, then steps, then steps with the bits skewed by 50 ps
compose static_codes values 442 443 447 448 479 480 510 514 511 512 575 576
compose step_from values 442 443 447 448 479 480 510 514 511 512 575 576 511 511 512 512
compose step_to values 443 442 448 447 480 479 514 510 512 511 576 575 512 512 511 511
compose step_lsb_delay values 0 0 0 0 0 0 0 0 0 0 0 0 50e-12 0 50e-12 0
compose step_msb_delay values 0 0 0 0 0 0 0 0 0 0 0 0 0 50e-12 0 50e-12
let k = 0
while k < length(static_codes)
  let job_from[njobs] = static_codes[k]
  let job_to[njobs] = static_codes[k]
  let njobs = njobs + 1
  let k = k + 1
end
let k = 0
while k < length(step_from)
  let job_from[njobs] = step_from[k]
  let job_to[njobs] = step_to[k]
  let job_lsb_delay[njobs] = step_lsb_delay[k]
  let job_msb_delay[njobs] = step_msb_delay[k]
  let njobs = njobs + 1
  let k = k + 1
end

echo "* job from to lsb_delay_ps msb_delay_ps" > dac_step_jobs.txt
echo "* job edge whole_ps fraction_ps" > dac_step_edges.txt
let t_start = t_step - 3e-9
let tstop = t_step + window + 1.5e-9
let j = 0
while j < njobs
  * Set every bit's level before and after the step, with the skew of its group
  let code_from = job_from[j]
  let code_to = job_to[j]
  let bit = 0
  while bit < 10
    let weight = 2^bit
    let level_from = vsup*(floor(code_from/weight) - 2*floor(code_from/(2*weight)))
    let level_to = vsup*(floor(code_to/weight) - 2*floor(code_to/(2*weight)))
    let delay = t_step + job_lsb_delay[j]
    if bit > 5
      let delay = t_step + job_msb_delay[j]
    end
    set source = vf{$&bit}
    alter @{$source}[pulse] = [ $&level_from $&level_to $&delay 100p 100p 1 2 ]
    let bit = bit + 1
  end

  * Run through the window with 100 time steps a period
  tran $&tmax $&tstop 0 $&tmax

  * Record every rising edge at clk_out from 3 ns before the step to the end
  let edges = 0
  let k = 1
  let t_edge = 0
  while t_edge >= 0
    let t_edge = -1
    meas tran t_edge when v(clk_out)=$&vhalf rise=$&k td=$&t_start
    if t_edge > 0
      * Print whole picoseconds and the fraction apart, since echo keeps six digits
      let t_whole = floor(t_edge*1e12)
      let t_fraction = t_edge*1e12 - t_whole
      echo "$&j $&k $&t_whole $&t_fraction" >> dac_step_edges.txt
      let edges = k
    end
    let k = k + 1
  end
  let lsb_ps = job_lsb_delay[j]*1e12
  let msb_ps = job_msb_delay[j]*1e12
  echo "$&j $&code_from $&code_to $&lsb_ps $&msb_ps" >> dac_step_jobs.txt
  echo "dac_step: job $&j code $&code_from to $&code_to, $&edges edges"
  destroy all
  let j = j + 1
end
let t_step_ps = t_step*1e12
let window_ps = window*1e12
echo "* step_ps window_ps" > dac_step_window.txt
echo "$&t_step_ps $&window_ps" >> dac_step_window.txt
.endc
.end
