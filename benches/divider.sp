divider: highest input frequency divided correctly, duty cycle and power

* Supplies
* the divider has its own source so that its power excludes the driver and the loads
vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vgnd vss 0 0

* Input clock
* a kit inverter chain behind a pulse source stands in for the restore stage of the oscillator
vclk src 0 pulse(0 {vdd} 250p 40p 40p 460p 1n)
xdrv1 src vss vss vdd vdd src_b sky130_fd_sc_hd__inv_1
xdrv2 src_b vss vss vdd vdd in sky130_fd_sc_hd__inv_2
cw_in in vss 5f $ 50 um of met1 from the restore stage

* Ratio code
* buffers stand in for the logic, each run sets the sources behind them
vr4 rs4 0 0
vr3 rs3 0 0
vr2 rs2 0 0
vr1 rs1 0 0
vr0 rs0 0 0
xbuf4 rs4 vss vss vdd vdd ratio4 sky130_fd_sc_hd__buf_1
xbuf3 rs3 vss vss vdd vdd ratio3 sky130_fd_sc_hd__buf_1
xbuf2 rs2 vss vss vdd vdd ratio2 sky130_fd_sc_hd__buf_1
xbuf1 rs1 vss vss vdd vdd ratio1 sky130_fd_sc_hd__buf_1
xbuf0 rs0 vss vss vdd vdd ratio0 sky130_fd_sc_hd__buf_1

xdut vdd_div vss in ratio4 ratio3 ratio2 ratio1 ratio0 div_clk divider

* Loads
* the TDC's div input is one inverter of 0.42/1.0 um, which a kit inv_1 stands in for
xtdc_in div_clk vss vss vdd vdd tdc_div_b sky130_fd_sc_hd__inv_1
cw_tdc tdc_div_b vss 2f $ the TDC's first line stage
xcount div_clk count_d vss vss vdd vdd count_q sky130_fd_sc_hd__dfxtp_1
xtie vss vss vdd vdd tie_hi count_d sky130_fd_sc_hd__conb_1
cw_div div_clk vss 20f $ 200 um of met2 to the TDC and the logic

.include ../spice/divider.spice

* End each transient at the last counted output edge
* With autostop set, ngspice ends a transient once every .meas line is met. The fifth rising edge of
* div_clk closes the third counted period (one skipped, three counted), so the time points up to it
* are those of the whole window. A run with fewer edges runs to its end and fails the count.
.meas tran last_counted when v(div_clk)={vdd/2} rise=5

.control
set num_threads=1
set autostop
save vdd div_clk vdiv#branch
option noinit
* KLU gives the same time points as the default solver in less time
option klu

* Read the corner's supply
op
set run = $curplot
setplot const
let vsup = {$run}.vdd
destroy $run
let vmid = vsup/2

* Set the search
* a run skips one output period from its power-up state, then counts three
* the search runs on a grid of 64 steps from f_low to f_high, 46.875 MHz apart
let settle = 1
let window = 3
let f_duty = 1e9
let f_low = 1e9
let f_high = 4e9
let steps = 64
let f_step = (f_high - f_low)/steps
compose duty_ratios values 8 14 15 16 17 18
compose search_ratios values 15 14 16 17 18

* Set the first guesses
* fmax times the delay from the input source to div_clk at ratio 15 came to 2.30 at tt and 2.35 at
* ff_cold, and fmax8 is scaled from the ss_hot figures. A poor guess costs runs, never the result.
let lag_fmax = 2.36
let lag_fmax8 = 4.0

* Clear the results
let duty_min = 100
let duty_max = 0
let power = -1
let fmax = -1
let fmax8 = -1
let duty_failed = 0
let duty8_failed = 0

* Step through the jobs
* phase 1 runs every duty ratio at 1.0 GHz, phase 2 searches ratios 14 to 18, phase 3 ratio 8
let phase = 1
let job = 0
let group = search_ratios
let size = 5
let top_pass = vector(5)*0
let low_fail = vector(5)*0 + steps + 1
let tests = 0
let trend = 0
let reach = 1
let guess = floor((steps + 1)/2)
let guess8 = steps
let done = 0
while done eq 0

  * Pick the job
  let picked = 0
  if phase eq 1
    let ratio = duty_ratios[job]
    let fin = f_duty
    let picked = 1
  end
  while picked eq 0

    * Find the lowest failing step of the group
    let fail_min = low_fail[0]
    let lead = 0
    let i = 1
    while i lt size
      if low_fail[i] lt fail_min
        let fail_min = low_fail[i]
        let lead = i
      end
      let i = i + 1
    end

    * Bisect the ratio that failed lowest, then try every other ratio one step below it
    * Only the ratio that bounds the search needs the bisection, because each ratio is
    * assumed to divide correctly below any frequency at which it did. Ratio 15 leads until
    * another fails lower, since its modulus request has the least time to arrive.
    let pick = -1
    if top_pass[lead] lt fail_min - 1
      let pick = lead
      let step = floor((top_pass[lead] + fail_min)/2)

      * Start from the guess and widen the step while the answers agree
      if tests eq 0
        let step = first_step
      end
      if trend gt 0
        let step = top_pass[lead] + reach
      end
      if trend lt 0
        let step = fail_min - reach
      end
      if step ge fail_min
        let step = fail_min - 1
      end
      if step le top_pass[lead]
        let step = top_pass[lead] + 1
      end
    else
      let trend = 0
      let i = 0
      while i lt size
        if pick lt 0
          if top_pass[i] lt fail_min - 1
            let pick = i
          end
        end
        let i = i + 1
      end
      let step = fail_min - 1
    end

    * Close the search once every ratio passed one step below the lowest failure
    if pick ge 0
      let ratio = group[pick]
      let fin = f_low + step*f_step
      let picked = 1
    else
      if fail_min gt steps
        echo "divider: still correct at the top of the search"
      end
      let found = f_low + (fail_min - 1)*f_step
      if phase eq 2
        let fmax = found
        let phase = 3
        let group = vector(5)*0 + 8
        let size = 1
        let top_pass = vector(5)*0
        let low_fail = vector(5)*0 + steps + 1
        let tests = 0
        let trend = 0
        let first_step = guess8
        if duty8_failed eq 1
          let fmax8 = 0
          let done = 1
          let picked = 1
        end
      else
        let fmax8 = found
        let done = 1
        let picked = 1
      end
    end
  end
  if done eq 1
    break
  end

  * Set the ratio sources
  let bit0 = ratio - 2*floor(ratio/2)
  let bit1 = floor(ratio/2) - 2*floor(ratio/4)
  let bit2 = floor(ratio/4) - 2*floor(ratio/8)
  let bit3 = floor(ratio/8) - 2*floor(ratio/16)
  let bit4 = floor(ratio/16) - 2*floor(ratio/32)
  let level = bit0*vsup
  alter @vr0[dc] = $&level
  let level = bit1*vsup
  alter @vr1[dc] = $&level
  let level = bit2*vsup
  alter @vr2[dc] = $&level
  let level = bit3*vsup
  alter @vr3[dc] = $&level
  let level = bit4*vsup
  alter @vr4[dc] = $&level

  * Set the input clock
  let period = 1/fin
  let delay = period/4
  let width = period/2 - 40p
  alter @vclk[pulse] = [ 0 $&vsup $&delay 40p 40p $&width $&period ]

  * Run from the power-up state
  * From every flop at 0 the first output edge follows the 5th input edge below ratio 16 and the
  * 9th from 16 on, so a run ends one input period and 2 ns after the input edge that ends the
  * last counted period.
  let first_edge = 5
  if ratio ge 16
    let first_edge = 9
  end
  let tstop = ((settle + window)*ratio + first_edge)*period + delay + 2n
  let tmax = period/15
  tran $&tmax $&tstop 0 $&tmax
  set run = $curplot
  let supply_charge = integ(-i(vdiv))
  setplot const
  let tt = {$run}.time
  let vv = {$run}.div_clk
  let charge = {$run}.supply_charge
  destroy $run

  * Find the output edges
  let points = length(tt)
  let high_now = vv gt vmid
  let change = high_now[1,points-1] - high_now[0,points-2]
  let rises = vector(64)*0
  let falls = vector(64)*0
  let rise_index = vector(64)*0
  let n_rise = 0
  let n_fall = 0
  let k = 0
  while k lt points-1
    if change[k] ne 0
      let k1 = k + 1
      let crossing = tt[k] + (vmid - vv[k])*(tt[k1] - tt[k])/(vv[k1] - vv[k])
      if change[k] gt 0
        if n_rise lt 64
          let rises[n_rise] = crossing
          let rise_index[n_rise] = k1
        end
        let n_rise = n_rise + 1
      else
        if n_fall lt 64
          let falls[n_fall] = crossing
        end
        let n_fall = n_fall + 1
      end
    end
    let k = k + 1
  end

  * Check every counted period
  let pass = 1
  let run_duty_min = 100
  let run_duty_max = 0
  if n_rise lt settle + window + 1
    let pass = 0
  else
    let j = settle
    while j lt settle + window
      let cycles = (rises[j+1] - rises[j])/period
      if abs(cycles - ratio) gt 0.25
        let pass = 0
      end
      let high_time = -1
      let m = 0
      while m lt n_fall
        if m lt 64
          if falls[m] gt rises[j]
            if falls[m] lt rises[j+1]
              let high_time = falls[m] - rises[j]
            end
          end
        end
        let m = m + 1
      end
      if high_time lt 0
        let pass = 0
      else
        let duty = 100*high_time/(rises[j+1] - rises[j])
        if duty lt run_duty_min
          let run_duty_min = duty
        end
        if duty gt run_duty_max
          let run_duty_max = duty
        end
      end
      let j = j + 1
    end
  end
  let fin_ghz = fin/1e9
  if pass eq 1
    echo "divider: ratio $&ratio at $&fin_ghz GHz: correct"
  else
    echo "divider: ratio $&ratio at $&fin_ghz GHz: wrong ($&n_rise rising edges)"
  end
  rusage time

  * Record the duty cycles and the power
  if phase eq 1
    if pass eq 1
      if run_duty_min lt duty_min
        let duty_min = run_duty_min
      end
      if run_duty_max gt duty_max
        let duty_max = run_duty_max
      end

      * Guess the search's start from the delay at ratio 15
      if ratio eq 15
        let lag = rises[settle] - (delay + (first_edge + settle*ratio - 1)*period + 20p)
        let lag_ns = lag*1e9
        echo "divider: input to div_clk $&lag_ns ns at ratio 15"
        if lag gt 0
          let guess = floor((lag_fmax/lag - f_low)/f_step)
          let guess8 = floor((lag_fmax8/lag - f_low)/f_step)
        end
      end
      if ratio eq 16
        let first_index = rise_index[settle]
        let last_index = rise_index[settle + window]
        let power = vsup*(charge[last_index] - charge[first_index])/(tt[last_index] - tt[first_index])
      end
    else
      if ratio eq 8
        let duty8_failed = 1
      else
        let duty_failed = 1
      end
    end
    let job = job + 1
    if job ge 6
      let phase = 2
      let first_step = guess
      if duty_failed eq 1
        let fmax = 0
        let phase = 3
        let group = vector(5)*0 + 8
        let size = 1
        let first_step = guess8
        if duty8_failed eq 1
          let fmax8 = 0
          let done = 1
        end
      end
    end
  else

    * Narrow the ratio's bracket
    if pass eq 1
      let top_pass[pick] = step
    else
      let low_fail[pick] = step
    end

    * Double the reach while the answers agree with the first
    if tests eq 0
      let trend = 2*pass - 1
      let reach = 1
    else
      if trend*(2*pass - 1) gt 0
        let reach = 2*reach
      else
        let trend = 0
      end
    end
    let tests = tests + 1
  end
end

* Print the figures
let fmax_ghz = fmax/1e9
let fmax8_ghz = fmax8/1e9
let power_mw = power*1e3
echo "fmax_ghz = $&fmax_ghz"
echo "fmax8_ghz = $&fmax8_ghz"
if duty_max gt 0
  echo "duty_min_pct = $&duty_min"
  echo "duty_max_pct = $&duty_max"
end
if power gt 0
  echo "power_mw = $&power_mw"
end
* log the simulation time and the solver's work of the whole bench
rusage time
rusage totiter traniter tranpoints

* end here, since with a .meas line in the deck ngspice would run the netlist's analysis again
quit
.endc

.end
