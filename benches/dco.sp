DCO bands
.include dco_fixture.spice
.include ../spice/tspc23.spice
.include ../spice/divider.spice

* Supplies
vdd vdd 0 {vdd}
vaux vdd_aux 0 {vdd}

* Code sources behind 1 kOhm into the fixture's code drivers
vb4 band4_src 0 dc 0
vb3 band3_src 0 dc 0
vb2 band2_src 0 dc 0
vb1 band1_src 0 dc 0
vb0 band0_src 0 dc 0
vf9 fine9_src 0 dc 0
vf8 fine8_src 0 dc 0
vf7 fine7_src 0 dc 0
vf6 fine6_src 0 dc 0
vf5 fine5_src 0 dc 0
vf4 fine4_src 0 dc 0
vf3 fine3_src 0 dc 0
vf2 fine2_src 0 dc 0
vf1 fine1_src 0 dc 0
vf0 fine0_src 0 dc 0
rb4 band4_src band4 1k
rb3 band3_src band3 1k
rb2 band2_src band2 1k
rb1 band1_src band1 1k
rb0 band0_src band0 1k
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

* Divider's front as the restore's load, at ratio 16 on the auxiliary supply
* Cell 1 loads cell 0 as in the divider and ends the chain with mod_in high, as the divider's last
* cell does. The ring sees nothing past the input buffer's gates.
xratio_tie 0 0 vdd_aux vdd_aux ratio_hi ratio_lo sky130_fd_sc_hd__conb_1
xinput vdd_aux 0 div_in div_clk0 divider_input
xcell0 vdd_aux 0 div_clk0 ratio_lo div_mod1 div_fo0 div_mod0 tspc23
xcell1 vdd_aux 0 div_fo0 ratio_lo vdd_aux div_fo1 div_mod1 tspc23
* cw_div_mod0: unused output of cell 0, 10 um stub, as in the divider
cw_div_mod0 div_mod0 0 1f
* cw_div_fo1: cell 1's output, 10 um stub
cw_div_fo1 div_fo1 0 1f

* Start the ring off its balanced point
.ic v(xdco.xcore.n1)=0

* End each four-period transient at its last timed edge
* With autostop set, ngspice ends a transient once every .meas line is met. This one repeats the
* control section's measure of the last edge of four periods, so the time points up to that edge are
* exactly those of the full window, and a window too short shows as t_last failing here as well.
.meas tran t_last when v(clk_out)={vdd/2} rise=6 td=3e-9

.control
set num_threads=1
option klu
* Find each operating point by source stepping alone. At ff_cold the first Newton attempt failed and
* gmin stepping took about 1000 iterations a point; source stepping reaches the same point in about
* half as many.
option noopiter gminsteps=0
set autostop
* Keep only the two vectors that the measures read
save clk_out vdd#branch
* Keep every state vector in the const plot, where each transient's plot can see and change it;
* a measure also writes into a const vector of its name
setplot const
let vsup = 0
let vhalf = 0
let jobs = 120
let njobs = 0
let job_band = vector(jobs)*0
let job_code = vector(jobs)*0
let job_temp = vector(jobs)*0 + 999
let job_kind = vector(jobs)*0
let job_freq = vector(jobs)*0
let flo = vector(32)*0
let fhi = vector(32)*0
let curve_code = vector(5)*0
let curve_mhz = vector(5)*0
let b = 0
let c = 0
let m = 0
let p = 0
let k = 0
let j = 0
let band = 0
let code = 0
let level = 0
let temp_now = 0
let cycles = 0
let rise_last = 0
let measured = 0
let fmeas = 0
let fmhz = 0
let tries = 0
let tmax = 0
let stretch = 1
let ftop = 0
let ratio_now = 0
let tstop = 0
let tstep = 0
let t_first = -1
let t_last = -1
let t_rise = -1
let t_fall = -1
let i_dco = 1
let high_sum = 0
let low_now = 0
let best = 0
let centre_distance = 0
let point = 0
let fest = 0
let nominal_band = -1
let nominal_code = -1
let duty_pct = -1
let power_mw = -1
let nominal_mhz = -1
let gain_khz = -1
let f_cold = -1
let f_hot = -1
let drift_pct = -1

* Read the supply from its source
* A DC operating point without the ring's initial condition failed to converge by source stepping at ss_hot.
let vsup = @vdd[dc]
let vhalf = vsup/2
echo "dco: supply $&vsup V"

* Job list: band, fine code, temperature (999 keeps the corner's), kind
* kind 0 is a band edge, 1 a point on a tuning curve, 2 the 1.0 GHz run, 3 a drift run
let b = 0
while b < 32
  let job_band[2*b] = b
  let job_band[2*b+1] = b
  let job_code[2*b+1] = 1023
  let b = b + 1
end
let njobs = 64

* Each run's frequency estimate fest sizes its window, and ftop, on the high side, its time step.
* The first run has neither, so its step is fine enough for the fastest corner and its window long
* enough for the slowest.
let fest = 1.1e9
let ftop = 1.8e9
echo "* band low_mhz high_mhz" > dco_bands.txt
echo "* band code mhz" > dco_curves.txt

let j = 0
while j < njobs
  * Set the band and fine bits
  destroy all
  let band = job_band[j]
  let code = job_code[j]
  let level = vsup*(band - 2*floor(band/2))
  alter vb0 dc = $&level
  let level = vsup*(floor(band/2) - 2*floor(band/4))
  alter vb1 dc = $&level
  let level = vsup*(floor(band/4) - 2*floor(band/8))
  alter vb2 dc = $&level
  let level = vsup*(floor(band/8) - 2*floor(band/16))
  alter vb3 dc = $&level
  let level = vsup*(floor(band/16) - 2*floor(band/32))
  alter vb4 dc = $&level
  let level = vsup*(code - 2*floor(code/2))
  alter vf0 dc = $&level
  let level = vsup*(floor(code/2) - 2*floor(code/4))
  alter vf1 dc = $&level
  let level = vsup*(floor(code/4) - 2*floor(code/8))
  alter vf2 dc = $&level
  let level = vsup*(floor(code/8) - 2*floor(code/16))
  alter vf3 dc = $&level
  let level = vsup*(floor(code/16) - 2*floor(code/32))
  alter vf4 dc = $&level
  let level = vsup*(floor(code/32) - 2*floor(code/64))
  alter vf5 dc = $&level
  let level = vsup*(floor(code/64) - 2*floor(code/128))
  alter vf6 dc = $&level
  let level = vsup*(floor(code/128) - 2*floor(code/256))
  alter vf7 dc = $&level
  let level = vsup*(floor(code/256) - 2*floor(code/512))
  alter vf8 dc = $&level
  let level = vsup*(floor(code/512) - 2*floor(code/1024))
  alter vf9 dc = $&level
  if job_temp[j] < 999
    let temp_now = job_temp[j]
    option temp = $&temp_now
  end

  * Estimate a tuning point from the chord between its band's edges, which the curve lies above
  if job_kind[j] = 1
    let fest = 1e6*(flo[band] + (fhi[band] - flo[band])*code/1023)
    let ftop = 1.02*fest
  end

  * Let the starving gates settle, then time four periods at 50 steps a period
  * The ring starts from a stopped operating point, and its starving gates take 3 ns to 5 ns to reach their running level.
  * Timing starts at the second rising edge after 3 ns, because ngspice can misplace a first crossing that lies within a step of td.
  * The last edge lies at most cycles + 2 periods after 3 ns, so the window holds that with 5% to spare.
  let cycles = 4
  if job_kind[j] = 2
    let cycles = 16
  end
  if fest < 1e8
    let fest = 4e8
    let ftop = 2.6e9
  end
  let fmeas = 0
  let stretch = 1
  let tries = 0
  * Run the 16-period point to the end of its window, which the .meas line would cut after four periods
  if cycles > 4
    unset autostop
  end
  while tries < 4
    let tmax = 1/(50*ftop)
    let tstop = 3e-9 + stretch*(cycles + 2)/(0.95*fest)
    let tstep = tmax
    tran $&tstep $&tstop 0 $&tmax
    let rise_last = cycles + 2
    * A failed measure leaves its vector as it was, so clear both before measuring
    let t_first = -1
    let t_last = -1
    meas tran t_first when v(clk_out)=$&vhalf rise=2 td=3e-9
    meas tran t_last when v(clk_out)=$&vhalf rise=$&rise_last td=3e-9
    let tries = tries + 1
    if t_first > 0
      if t_last > t_first
        let fmeas = cycles/(t_last - t_first)
        * Run again on a finer step when the estimate was more than 10% low
        if fmeas <= 1.1*ftop
          break
        end
        let fest = fmeas
        let ftop = fmeas
        let fmeas = 0
        continue
      end
    end
    let stretch = 2*stretch
  end
  set autostop
  let job_freq[j] = fmeas
  let fest = fmeas
  let ftop = fmeas
  if fmeas = 0
    echo "dco: no oscillation at band $&band code $&code"
  end
  let fmhz = fmeas/1e6
  echo "dco: band $&band code $&code $&fmhz MHz"

  * Band edges
  if job_kind[j] = 0
    if code = 0
      * Estimate code 1023 from the fine range of the band before, and keep the step that 1.6 times
      * the frequency at code 0 gives
      let flo[band] = fmhz
      let ratio_now = 1.35
      if band > 0
        if flo[band - 1] > 0
          let ratio_now = fhi[band - 1]/flo[band - 1]
        end
      end
      let fest = ratio_now*fmeas
      let ftop = 1.6*fmeas
    else
      let fhi[band] = fmhz
      let low_now = flo[band]
      let fest = 0.95e6*low_now
      let ftop = fest
      echo "$&band $&low_now $&fmhz" >> dco_bands.txt
    end
  end
  if job_kind[j] = 1
    echo "$&band $&code $&fmhz" >> dco_curves.txt
  end

  * Duty and supply power at the 1.0 GHz point
  let measured = 0
  if fmeas > 0
    let measured = job_kind[j]
  end
  if measured = 2
    let nominal_mhz = fmhz
    let high_sum = 0
    let k = 0
    let t_rise = t_first
    while k < cycles
      let t_fall = -1
      meas tran t_fall when v(clk_out)=$&vhalf fall=1 td=$&t_rise
      if t_fall > t_rise
        let high_sum = high_sum + t_fall - t_rise
      else
        let high_sum = -1e9
      end
      let t_rise = -1
      meas tran t_rise when v(clk_out)=$&vhalf rise=1 td=$&t_fall
      if t_rise <= t_fall
        let high_sum = -1e9
      end
      let k = k + 1
    end
    if high_sum > 0
      let duty_pct = 100*high_sum*fmeas/cycles
    end
    let i_dco = 1
    meas tran i_dco avg i(vdd) from=$&t_first to=$&t_last
    if i_dco < 0
      let power_mw = -i_dco*vsup*1e3
    end
  end
  if measured = 3
    if job_temp[j] < 0
      let f_cold = fmhz
    else
      let f_hot = fmhz
    end
  end

  * Plan the nominal band's tuning curve once every band edge is known
  if j = 63
    echo "dco: every band edge measured"
    rusage time totiter tranpoints
    let best = 1e9
    let b = 0
    while b < 32
      if flo[b] <= 1000
        if fhi[b] >= 1000
          let centre_distance = abs((flo[b] + fhi[b])/2 - 1000)
          if centre_distance < best
            let best = centre_distance
            let nominal_band = b
          end
        end
      end
      let b = b + 1
    end
    if nominal_band >= 0
      let c = 256
      while c < 1024
        let job_band[njobs] = nominal_band
        let job_code[njobs] = c
        let job_kind[njobs] = 1
        let njobs = njobs + 1
        let c = c + 256
      end
    end
  end

  * Interpolate the code for 1.0 GHz on the nominal band's curve
  if j = njobs - 1
    if job_kind[j] = 1
      let curve_code[0] = 0
      let curve_mhz[0] = flo[nominal_band]
      let curve_code[4] = 1023
      let curve_mhz[4] = fhi[nominal_band]
      let m = 64
      while m < njobs
        if job_band[m] = nominal_band
          let point = job_code[m]/256
          let curve_code[point] = job_code[m]
          let curve_mhz[point] = job_freq[m]/1e6
        end
        let m = m + 1
      end
      let nominal_code = 0
      let gain_khz = 0
      let p = 0
      while p < 4
        if curve_mhz[p] <= 1000
          if curve_mhz[p+1] > 1000
            let gain_khz = 1e3*(curve_mhz[p+1] - curve_mhz[p])/(curve_code[p+1] - curve_code[p])
            let nominal_code = floor(curve_code[p] + 1e3*(1000 - curve_mhz[p])/gain_khz + 0.5)
          end
        end
        let p = p + 1
      end
      let job_band[njobs] = nominal_band
      let job_code[njobs] = nominal_code
      let job_kind[njobs] = 2
      let job_band[njobs+1] = nominal_band
      let job_code[njobs+1] = nominal_code
      let job_kind[njobs+1] = 3
      let job_temp[njobs+1] = -40
      let job_band[njobs+2] = nominal_band
      let job_code[njobs+2] = nominal_code
      let job_kind[njobs+2] = 3
      let job_temp[njobs+2] = 125
      let njobs = njobs + 3
      let fest = 1e9
      let ftop = 1e9
    end
  end
  let j = j + 1
end

* Design figures at the 1.0 GHz point; the band rows come from dco_post.py
echo "nominal_band = $&nominal_band"
echo "nominal_code = $&nominal_code"
echo "nominal_mhz = $&nominal_mhz"
echo "gain_khz_per_code = $&gain_khz"
echo "duty_pct = $&duty_pct"
echo "power_mw = $&power_mw"
if f_cold > 0
  if f_hot > 0
    let drift_pct = 100*(f_hot - f_cold)/nominal_mhz
    echo "drift_pct = $&drift_pct"
  end
end
* Log the simulation time and the solver's statistics of the whole bench
rusage all
.endc
.end
