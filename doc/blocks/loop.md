# Closed loop on transistors

The `loop` bench closes the PLL at 1.0 GHz and N = 16 around the product's logic, the top-level RTL `hunker_tick_logic` in ngspice's d_cosim on Icarus. It starts from preset codes with the divided edge 300 ps early at the first filtered sample. In CI the bench takes the specification's two-run form at every corner: a settling run with a behavioural oscillator and divider fitted to this corner's readings and the TDC on transistors, and a short run with every block on transistors, started in lock. The whole run, with every analog block on transistors for all 45 cycles, takes about twice the CPU at tt and is kept outside CI. Every figure that the bench prints names its run in the log. You run the bench at one corner, and the whole run at tt, with:

    signoff sim signoff/hunker_tick.toml loop --corner tt
    make loop

`make loop` runs the `loop_whole` bench of `benches/loop_runs.toml`, which is the same script with `--whole`.

## The deck

| Block | Instance | Driven by | Load |
|---|---|---|---|
| bias_ref | xbias | supply | fine DAC, ring, charge pump mirrors |
| fine_dac | xdac | logic's fine code through ten sky130_fd_sc_hd__buf_2 | ring starving node |
| dco_core | xcore | logic's band through five sky130_fd_sc_hd__buf_2 | two dco_restore, 12 fF a node inside |
| dco_restore | xrestore_clock, xrestore_divider | ring output | clk_buffer with 5 fF, divider with 10 fF |
| clk_buffer | xbuffer | restore stage | two sky130_fd_sc_hd__clkbuf_16 inputs and 100 fF (the serializer clock root) |
| divider | xdivider | restore stage, logic's divide ratio through five sky130_fd_sc_hd__buf_1 | TDC with 10 fF |
| tdc | xtdc | reference, divided clock, logic's dither through two sky130_fd_sc_hd__buf_1 | bridges into the logic |
| characterizer | xcharacterizer | reference, logic's tap, cal_omit and int_reset through sky130_fd_sc_hd__buf_1 each | a kit buffer on chr_bit, into the logic |

The reference is a pulse source with 100 ps edges behind 50 Ω and two kit inverters, with 20 fF of wire. The analog edges enter the logic through adc_bridge at vdd/2, and the logic's outputs leave through dac_bridge with 100 ps edges into the kit buffers. No block has a tie or a source of its own any more. The IP's blocks share one supply (`vsupply`), whose current gives the power. The reference drivers, the logic's output buffers and the serializer's own cells have separate supplies, because their power belongs to the stimulus, to the logic and to the serializer.

## The logic in the deck

The deck runs `rtl/` with `benches/loop_cosim.sv`, a wrapper that sets the register reset values through the top's parameters, holds the APB bus idle and pulses the power-on reset for 0.5 ns before the first reference edge. The logic therefore starts in manual mode, as the product does after these register writes, and needs no bus cycle during the run.

| Register (parameter of the top) | Value in the deck |
|---|---|
| CTRL (CTRL_RESET) | 0x1F: enable, tracking, dither, shaping and manual, the product's control word with manual mode added |
| RATIO (RATIO_RESET) | 16 |
| MANUAL band (MANUAL_BAND_RESET) | the band in use from the DCO readings |
| MANUAL preset code (MANUAL_PRESET_RESET) | the preset code from the DCO readings |
| MANUAL_NORM step ratio (MANUAL_STEP_RESET) | the TDC step over the reference period, 2^-20 units |
| MANUAL_NORM inverse gain (MANUAL_GAIN_RESET) | f_ref over the gain reading, 1/64 code units |
| GAINS, WINDOWS, NORM_TYP | the product's reset values (proportional 0.135, integral 0.008) |

The logic drives the manual band, the preset code and N = 16 from its reset, so the oscillator and divider run at the preset from the first time point. Reset is released on reference edge 1, and the word sampled on that edge is the first that the filter takes (the first filtered sample). The logic decodes each word in the half period after its sample, captures the error on the falling edge, and the filter registers the new code on the next falling edge, a loop delay of 1.5 cycles (the logic guide, Timing). The bench reads each cycle's code a quarter period after its reference edge, so the code read at edge k answers the error of edge k − 2. `tests/test_loop_cosim.py` checks both timings on the wrapper in Icarus with a single error pulse. The characterizer controller starts its first reading at reset, with int_reset high for the power-up reset, and its result does not land within the run (a reading takes 8192 frames).

At the operating point the logic has not yet driven its outputs, so the bridges give 0 V. An initial condition holds each buffered band, fine-code and ratio bit at its level there, and one ring node at 0 V so that the ring starts.

## Sequence

1. The bench reads the DCO through the oscillator fixture at this corner, as the band search and gain reading would. It measures the mid code (512) of bands 0 and 31, predicts the band whose mid code is nearest 1.0 GHz from the period, which is linear in the band, and steps to the neighbouring band while that comes nearer. It then measures codes 205 and 819 (20% and 80% of the fine range), which give the inverse-gain register. The preset is the code nearest 1.0 GHz on the measured curve: the two-code line gives the first guess, and secants to the reading on the far side of the target refine it until it lies within half a code (see the failure note on the preset off the bowed curve).
2. It measures the TDC transfer at this corner (12 skews in two sweeps of 6 that run at once, straight-line fit), which gives the TDC step and the zero-code skew. In the product the step comes from the characterizer's previous reading. Here it comes from the TDC itself, because a characterizer reading takes 0.5 ms.
3. It takes the two-run form at every corner of the configuration's corner list, or the whole run where `--whole` asks for it. A corner that is not in the list stops the bench.
4. A placement run of the oscillator and the divider alone gives the divided edges until the first filtered sample. The loop is open until then, so these edges hold for the loop run. The band, code and ratio enter it through the same kit buffers from sources that rise as the logic's bridges do at the start, and its operating point is found in the same way as the loop deck's. The reference delay is then set so that a divided edge of the placement run leads the first filtered sample by the wanted phase error, taking the first edge that allows a first reference edge no earlier than 2 ns.
5. The loop runs (whole run, or settling run and short run), and the model runs from the same presets and start error.

Every transistor run of the bench uses trap with KLU, reltol 2e-3 and a largest step of 30 ps, so the fixture, the placement run and the loop deck run the DCO at the same frequency. The placement runs and loop decks that start from an operating point find it by source stepping alone (see the failure note on the short run's operating point at ff_cold).

## Run forms

| Form | Corners | Runs | Figures it gives |
|---|---|---|---|
| whole | tt, `make loop` only | placement, then the whole deck on transistors for 45 reference cycles from a 300 ps start error | locked_cycles, power_mw, duty_pct, model_error_pct |
| two-run | tt, ss_hot, ff_cold | settling run: behavioural DCO and divider, transistor TDC, the logic, 48 cycles from a 300 ps start error | locked_cycles, model_error_pct |
| | | short run, beside the settling run: placement, then the whole deck on transistors for 11 cycles, started in lock at the preset code, 1.75 TDC steps from zero error | power_mw, duty_pct, short_correction |

The settling run replaces the ring, fine DAC, restore stages, buffer and divider by a phase integrator and a divider on its phase. The DCO's frequency is interpolated linearly between this corner's readings of the band in use (every code that step 1 measured on that band, at least 205, 819 and the preset), so it meets each reading exactly, including the one at the preset. The divided clock leaves a tanh of the divided phase with about 1 ns of ramp, which two kit inverters sharpen. The TDC stays on transistors, and the logic's band and ratio bits drive gate loads only (the bench checks their values from the saved bits). The characterizer is left out, because its first reading ends thousands of reference cycles after the start and so cannot act on the loop within the run. A kit tie cell holds its comparator bit low, and its five kit flops stay on the reference as its clock load, held as in its reset. The bias reference, which then feeds no block, goes with it. With the characterizer the run at ff_cold took twice the CPU (see the failure note on the settling run's CPU time at ff_cold), and the short run, which keeps every block on transistors, gives the power with the characterizer included. Without the ring the deck needs no 30 ps steps, so the settling run takes steps of up to 100 ps. It starts from its initial conditions without an operating point, which it does not reach (see the failure note on the settling deck's operating point). Its own placement run, of the behavioural oscillator and divider, starts in the same way and sets its reference delay.

The short run starts in lock at the preset code, which the gain reading puts within a code of the code that the settling run settles to (487 against 487.2 at tt, 566 against 565.8 at ss_hot and 534 against 532.9 at ff_cold in the runs below), and its phase error at the first filtered sample is 1.75 TDC steps from zero, with the divided edge early. A code off by one moves the phase by 5 ps to 8 ps a reference cycle, a tenth of the lock window. The start lies a quarter step inside the ±2-step lock window of the bench and of the logic's lock detector (±8 quarter steps). Since the short run needs nothing from the settling run, the two run at once, and the bench's wall time at the two-run corners is set by the short run alone. Until that change the short run started from the settling run's mean code and mean error in lock, moved by 1.75 steps towards zero, so it waited for the settling run to end. The step gives the correction a sign to show. At one TDC step, the start lay within the TDC's quantisation and dither, and the code did not move (see the failure note on the short run's correction at ss_hot). The run passes when every cycle from the first filtered sample on holds exactly one divided edge and the code moves against the error. The second condition is judged by the correlation between the code's move from its preset and the filter's response to the measured errors (0.135 times the error plus 0.008 times its running sum, two cycles earlier), which must be negative. Power and duty come from the short run's cycles after the first filtered sample.

## Judging lock

The phase error of each reference cycle is the reference edge time less the divided edge time less the zero-code skew, with both edges taken at the TDC's inputs at vdd/2. A reference cycle is the window of one period centred on its edge. A cycle is in lock when exactly one divided edge falls in its window and the error is within ±2 TDC steps. `locked_cycles` counts the cycles in lock at the end of the run without a break. The bench prints its figures only after its runs have completed and been judged. A table that ends early, a wrong count of reference edges, a band or ratio other than the manual one, or a failed simulation makes it exit non-zero with no figure.

| Figure | Meaning |
|---|---|
| locked_cycles | cycles in lock at the end of the settling run, or of the whole run (`make loop`) |
| power_mw | mean power of the IP's supply over the locked cycles after the first filtered sample, whole run or short run |
| duty_pct | duty cycle at the serializer clock root over the same cycles |
| model_error_pct | the model's response against the transistor response, defined below |
| settle_cycles | cycles after the first filtered sample until the loop stays in lock |
| start_error_ps | phase error at the first filtered sample |
| error_rms_ps, error_locked_ps | rms and mean phase error over the locked cycles |
| fine_code_locked | mean fine code over the locked cycles |
| short_start_error_ps, short_preset_code, short_correction | start error, preset and correction correlation of the short run |
| cpu_s | CPU time of the whole bench, every ngspice run and the model included |
| cpu_PART_s | CPU time of one part: the DCO readings, the TDC transfer and dither reading, each placement, each loop run and the model comparison |
| band, preset_code, preset_mhz, gain_khz_per_code | the DCO reading and presets |
| preset_offset_pct | divided frequency of the placement run before the transistor loop run against 62.5 MHz |
| tdc_step_ps, tdc_zero_skew_ps | the TDC transfer at this corner |

The whole run at tt also writes `build/loop/lock_tt.csv`, one line a reference cycle. This command turns it into the lock plot:

    .venv/bin/python scripts/plot_lock.py build/loop/lock_tt.csv doc/img/lock_tt.png

`make lock-plot` runs the same command.

## Comparison with the model

The model runs from the same band, preset code, step ratio and inverse gain, and from the same start error at the first filtered sample, as the run that settled from 300 ps: the settling run, or the whole run with `--whole`. The model's plant takes the bench's own readings at this corner and its temperature: the band in use through a least-squares parabola through the oscillator readings of that band, sampled at nine codes (`smooth_curve`, then `Dco.from_points`), because readings a few codes apart scatter by as much as a code moves them (see the failure note on the model settling faster than the settling run), and the TDC step, zero-code skew and dither shifts (`Tdc.from_values`), the shifts from one more TDC run at this corner. Nothing is shared with other benches or cached. The model's filter, dither and timing are its own, bit for bit as the logic's guide gives them.

model_error_pct compares the two per-cycle phase errors e_t (the settling run, whose oscillator and divider are the behavioural ones fitted to the readings, or the whole run) and e_m (the model) over the first 16 cycles from the first filtered sample, which hold the settling:

model_error_pct = 100 · rms(e_m − e_t) / rms(e_t)

The figure is normalised by the transistor response alone, so it is not symmetric: a model response twice the transistor one gives 100%, and the transistor response against a model twice its size gives 50%. A one-cycle shift of a single-cycle pulse gives 141.4%. `hunker_tick/agreement.py` holds the function, and `tests/test_loop_agreement.py` checks these answers in both orders and refuses a missing, short or incomplete response. When the model cannot run, the bench prints no model_error_pct and says why, so the row fails for want of a figure.

## Simulation settings and run time

The whole deck holds 3301 transistors in 17 679 equations: the characterizer 1310 (its replica line most of them), the TDC 1110, the fine DAC 376, the divider 194, the ring with its restore stages and buffer 62, the bias reference 21, and the kit buffers, reference drivers and serializer cells 228. The ring sets the time step everywhere, so every device is evaluated at every time point, whether its block switches or not.

### Where the whole run's CPU goes

A profiling run of six cycles of the whole deck at tt (the loop bench with `--cycles 6` on 9ea58eb, schematic, on this host with four to five other simulations beside it) took 236 s of CPU for its ngspice run. ngspice's own timers, which count elapsed time and so come close to CPU time on a lightly loaded host, split it as follows:

| Part | CPU |
|---|---|
| reading the deck and expanding its subcircuits | 12 s |
| operating point (244 iterations) | 15 s |
| transient: device evaluation and matrix load | 161 s |
| transient: LU factorisation | 23 s |
| transient: solve | 6.5 s |
| transient: truncation error | 2.7 s |
| transient: the rest (the logic in d_cosim, the bridges, the output) | 18 s |

The transient took 19 428 Newton iterations for 3767 accepted time points and 156 rejected ones, 5.2 iterations a point, at 28 ps a point on average against the largest step of 30 ps, so the largest step sets the time step almost everywhere. An iteration costs about 11 ms, and a reference cycle about 32 s. Device evaluation takes three quarters of that. Shared by device count, which is an estimate since every device is evaluated at every iteration, the characterizer takes 40% of it, the TDC 33%, the fine DAC 12% and the divider 6%. The characterizer cannot act on the loop within the run, but its devices cost as much as the rest of the loop.

The rest of the bench at tt is the 9 oscillator fixture runs (57 s to 100 s in the side-by-side runs below, with the host's load), the TDC transfer (12 skews in two sweeps, 92 s to 159 s), the dither reading (19 s to 37 s), each placement run (20 s to 35 s) and the model (under 1 s).

### Attempts at the cost a cycle

These runs are the six-cycle deck above, changed in one setting each, with the oscillator fixture at band 15 and code 512 in the same setting. They ran on this host while it carried six to eight other simulations, so their CPU times are about 15% higher an iteration than the first row's, and the iteration counts are the fairer comparison.

| Setting | Transient iterations | Accepted, rejected points | Iterations a point | CPU of the run | Fixture at code 512 |
|---|---|---|---|---|---|
| 30 ps, reltol 2e-3, trap (kept) | 19 428 | 3767, 156 | 5.16 | 236 s | 1010.57 MHz |
| 30 ps, reltol 5e-3 | 18 253 | 3666, 38 | 4.98 | 259 s | 1009.34 MHz |
| 30 ps, reltol 2e-3, Gear | 25 375 | 4457, 1162 | 5.69 | 360 s | 1006.22 MHz |
| 40 ps, reltol 2e-3 | 16 466 | 2930, 182 | 5.62 | 230 s | 1007.19 MHz |

A looser reltol saves 6% of the iterations and a largest step of 40 ps 15%, and the larger step moves the oscillator by 0.33% against 0.12% for the looser reltol. Gear integration costs 31% more. The whole run at tt needs its cost a cycle cut by about 40% to bring the bench to 60% of its CPU on 9ea58eb, because the readings and the placement take about 300 s of the 1830 s. None of the three settings comes near that, nor would the two savings added (about 20%, not run together), so the phase gained after a code step was not measured for them. Device bypass, which saved 23% to 27%, stays off (see the failure note on device bypass).

The operating point's initial conditions were looked at as well. Each of the deck's 27 initial conditions costs every operating-point iteration a pass over all equations, and the logic's bridges could give the buffered outputs their reset levels instead if the logic's outputs were unknown at the operating point. They are not: d_cosim gives every output 0 there, so every bridge gives 0 V whatever its level for an unknown state, and the initial conditions stay.

CI therefore runs the two-run form at tt as well, as the plan foresees after three recorded attempts, and the whole run stays as `make loop`. At tt the two-run form takes about half the bench's CPU on 9ea58eb (see CPU side by side below).

### Settings of every transistor run

The earlier settings runs below chose the settings that every transistor run of the bench shares. They give the CPU a reference cycle of six-cycle profiling runs of the whole deck at tt (schematic). The first column is the fine DAC that the loop used before its rebuild (see the failure note on the fine DAC's carry glitch). Runs on this machine vary by about 10% with its load.

| Setting | First fine DAC | Current fine DAC |
|---|---|---|
| 20 ps, default sparse solver | about 85 s | |
| 20 ps, KLU | 47.8 s | |
| 20 ps, KLU, bypass | 34.7 s | |
| 25 ps, KLU | 37.2 s | 39.5 s |
| 25 ps, KLU, bypass | 27.0 s | 30.5 s |
| 25 ps, KLU, abstol 1e-10, vntol 1e-5 | | 40.5 s |
| 25 ps, KLU, reltol 2e-3 | | 35.7 s |
| 30 ps, KLU | 40.7 s, 16% of time points rejected | |
| 30 ps, KLU, reltol 2e-3 (kept) | | 32.0 s to 34.1 s, 4% rejected |

Device bypass stays off, because it makes the DCO's frequency depend on what the other blocks are doing (see the failure note on device bypass). The setting kept is 30 ps with reltol 2e-3. It changes the DCO's frequency, but equally in the fixture and in the loop deck, and it leaves the code steps and the TDC as they were to within a few picoseconds. These runs at tt on band 15 show it:

| Check | 5 ps steps (TDC: 10 ps) | 25 ps | 30 ps, reltol 2e-3 |
|---|---|---|---|
| Fixture at code 512, 16-cycle windows after 16 ns | 1013.1 MHz | 1011.3 MHz | 1009.8 MHz |
| Loop deck at code 512 with the preset held, from its divided periods | | 1011.2 MHz | 1009.7 MHz |
| Spread of those divided periods, peak to peak | | 10 ps | 4.4 ps |
| Phase gained over 40 ns after fine code 511 to 512 | 14.5 ps | 12.6 ps | 8.6 ps |
| TDC transfer over 24 skews: step, zero-code skew | 40.93 ps, 24.0 ps | 40.91 ps, 25.9 ps | 41.06 ps, 31.8 ps |

The 6 ps to 8 ps between the zero-code skews is small against the lock window of ±2 steps (82 ps at tt). The XSPICE devices would lower the truncation tolerance of the whole deck to 1, so the deck sets `xtrtol=7` (see the failure note on the XSPICE time step).

The settling allowance is 12 cycles. The whole run at tt settled in 8 cycles after the first filtered sample, in the CI run and again below, so the whole run holds 45 cycles (one preset cycle, 12 to settle and the 32 that the rows need) and ends with a few cycles in hand. The settling run holds 48.

### Readings

The TDC's dither and transfer readings need nothing from the oscillator's readings, so they run beside the oscillator's, the transfer as two sweeps of six skews at once, and the bench waits for all three before the loop runs. The TDC's decks are solved with KLU, which halves their CPU for the same words. A transfer of 8 skews instead of 12 would save about 80 s a corner but moved the zero-code skew by 3.5 ps at tt, so the bench keeps 12 skews. Band 0, the fastest band, is read over 24 ns like the readings near the target, and only band 31 runs for 36 ns.

### Runs at −40 °C

At ff_cold the TDC's load inverters (the stand-ins for the sense flops' input inverters on the centring line and the divided-edge delay) have no load on their outputs, and at −40 °C their Newton solves fail at the loop's time steps, each failed time point costing 100 iterations. The settling run takes 11.5 iterations a time point there against 4.5 at tt, and the short run's transient 9.6 against 5.1. Loading them as a flop's input inverters are loaded took the settling run to 7.2 iterations a point and cut the bench's CPU at ff_cold further, but it moved the TDC's zero-code skew by up to a quarter step, and with that the tt settling run ended with 27 cycles in lock. The load inverters therefore stay as they are until the TDC's centring is trimmed with them (see the failure note on Newton failures in the TDC at −40 °C). The short run and its placement run of the oscillator and divider alone (7.7 iterations a point) also converge more slowly at −40 °C than at tt, which was not traced further.

The short run's operating point at ff_cold used to take about 4000 iterations of gmin stepping, a fifth of the short run's CPU. Every placement run and loop deck with an operating point now goes straight to source stepping, which took 764 iterations at ff_cold and costs tt about 15 s a run (see the failure note on the short run's operating point at ff_cold).

### CPU side by side

Each pair below ran through `signoff sim` on this host, the bench of 9ea58eb in its own worktree beside this bench, one corner at a time, while the host carried two to eight other simulations of other work. The CPU of each part is as the bench prints it (for 9ea58eb, the three readings are summed from their ngspice logs). Pair 1 at tt ran this bench before its operating point went to source stepping (commit 4a39d43). In pair 2 at tt this guide's bench started 14 minutes after the bench of 9ea58eb, which had run its readings beside another run. The ff_cold pair ran the bench with the TDC's load inverters loaded (commit b7571ec), which the bench no longer has (see Runs at −40 °C).

| Part | tt, pair 1, 9ea58eb | tt, pair 1, 4a39d43 | tt, pair 2, 9ea58eb | tt, pair 2, this bench | ff_cold, 9ea58eb | ff_cold, b7571ec |
|---|---|---|---|---|---|---|
| Form | whole | two-run | whole | two-run | two-run | two-run |
| DCO readings (9 fixture runs) | 93 s | 100 s | 65 s | 57 s | 141 s | 143 s |
| TDC transfer (12 skews) | 159 s | 159 s | 112 s | 92 s | 151 s | 159 s |
| TDC dither reading | 37 s | 37 s | 28 s | 19 s | 37 s | 35 s |
| placement of the whole run | 29 s | | 20 s | | | |
| whole run, 45 cycles | 1730 s | | 1591 s | | | |
| settling placement | | 1 s | | 1 s | 2 s | 2 s |
| settling run, 48 cycles | | 214 s | | 145 s | 612 s | 348 s |
| short placement | | 35 s | | 20 s | 63 s | 57 s |
| short run, 11 cycles | | 482 s | | 409 s | 1098 s | 788 s |
| model comparison | 1 s | 0 s | 0 s | 0 s | 1 s | 0 s |
| bench (cpu_s) | 2048 s | 1030 s | 1818 s | 743 s | 2105 s | 1534 s |
| against 9ea58eb | | 50% | | 41% | | 73% |

The whole run at tt took 133 860 Newton iterations for 26 047 time points (5.14 a point, 973 rejected) in pair 1. The settling run at tt took 40 780 iterations for 9031 points (4.52 a point) in both pairs, and the short run 33 718 for 6579 points (5.13 a point) with 244 operating-point iterations in pair 1, and 33 914 for 6606 points with 486 in pair 2. At tt the two-run form costs half of the whole run's CPU in the same conditions, within the plan's 60%. Most of it is the short run, 11 cycles of the whole deck and its lead-in at 35 s to 41 s a cycle.

The bench as committed with this guide ran at ff_cold after the pair, on its own, while the host carried fewer other simulations. It took 1744 s of CPU: the readings 335 s, the settling placement 1 s, the settling run 494 s, the short placement 40 s, the short run 873 s and the model under 1 s. Its settling run is the same deck as 9ea58eb's, with the same 138 321 iterations for 11 981 points (11.55 a point), and took 494 s against 612 s in the pair, so the lighter load alone accounts for about a fifth. The short run's operating point took 764 iterations against 3966 by gmin stepping, which saves about 180 s of CPU at the pair's load, and its transient took 73 958 iterations for 7696 points (9.61 a point) against 73 724 for 7690. Against 9ea58eb's bench at the same load the bench at ff_cold should therefore take about 91% of the CPU, an estimate, far from the plan's 46%, which needs the TDC's Newton failures gone as well.

At ff_cold the bench as committed ran once more side by side with the bench of 9ea58eb, at commit 386b8a8 with no other simulation on the host. It took 1604 s of CPU against 1716 s, 93% (readings 283 s, settling run 454 s, short placement 37 s, short run 829 s), with 38 cycles in lock, 8.00 mW, 50.54% and a correlation of −0.79 from a start 52.0 ps from zero error, where the bench of 9ea58eb gave −0.72 from 41.0 ps. The start moved because the short run's operating point now comes from source stepping.

At ss_hot the pair ran the bench as committed with this guide. The bench of 9ea58eb took 798 s of CPU (readings 243 s, settling placement 1 s, settling run 159 s, short placement 24 s, short run 369 s) and this bench 825 s (readings 239 s, settling placement 1 s, settling run 163 s, short placement 24 s, short run 396 s), 103%. The settling runs are the same deck. The short run's operating point took 737 iterations by source stepping against 244 by gmin stepping, which costs about 27 s, and its transient the same 31 941 iterations for 6644 points against 31 975 for 6652. The plan's 82% at ss_hot is not reached. The short run, 11 cycles of the whole deck, is half of the bench there, and the readings are another 30%.

## Results

These figures come from the side-by-side runs of the section above, through `signoff sim` on this host with the product's logic and the schematic of every block: the bench as committed with this guide (two-run form) and, for the whole run at tt, the bench of commit 9ea58eb, whose whole deck differs from this one only in the operating point's method. The tt, ss_hot and ff_cold columns come from the bench's own runs at tt (pair 2), at ss_hot (its pair) and at ff_cold (after the pair).

| Quantity | tt | ss_hot | ff_cold | tt, whole run of 9ea58eb |
|---|---|---|---|---|
| Band in use, preset code | 15, 487 (999.88 MHz) | 9, 566 (999.89 MHz) | 26, 534 (1000.88 MHz) | 15, 487 |
| TDC step, zero-code skew | 41.20 ps, 22.2 ps | 53.83 ps, 32.0 ps | 32.87 ps, 21.6 ps | 41.20 ps, 22.2 ps |
| locked_cycles (rows lock_typical and lock_corners need 32) | 40 of 48, settling run | 39 of 48, settling run | 38 of 48, settling run | 36 of 45 |
| start_error_ps, settle_cycles | 289.4, 7 | 292.3, 8 | 302.4, 9 | 296.8, 8 |
| error_rms_ps, error_locked_ps | 29.4, −10.7 | 31.3, −8.2 | 24.8, −4.1 | 34.2, −11.6 |
| fine_code_locked | 487.2 | 565.8 | 532.9 | 486.5 |
| short run: start error, correlation | 68.3 ps, −0.95 | 89.4 ps, −0.88 | 52.0 ps, −0.79 | |
| model_error_pct (row model_agreement, at most 20) | 7.46, settling run | 17.50, settling run | 6.37, settling run | 13.62 |
| power_mw | 6.532, short run | 5.645, short run | 8.002, short run | 6.538 |
| duty_pct | 50.01, short run | 48.30, short run | 50.54, short run | 49.96 |

At tt the settling run and the whole run agree closely. The settling run settles in 7 cycles from 289.4 ps and ends with 40 cycles in lock at code 487.2, the whole run in 8 cycles from 296.8 ps with 36 cycles at code 486.5, and both lock with a mean error of about −11 ps. The short run's power and duty differ from the whole run's by 0.1% and 0.05 points. The settling run gave the same figures in pair 1, since its deck did not change, and the short run with its operating point by gmin stepping gave 71.4 ps, −0.87, 6.532 mW and 49.97%.

The whole run on this guide's commit (`make loop`, on its own after the pairs, with two to five other simulations on the host) ended with 36 cycles in lock from 290.9 ps, settled in 8 cycles, with 6.537 mW, 49.97% and a model_error_pct of 13.59. Its operating point by source stepping took 486 iterations, and its transient 133 845 iterations for 26 046 points (5.14 a point). The bench took 1918 s of CPU: the readings 208 s, the placement 20 s and the whole run 1688 s (37.5 s a reference cycle).

At ff_cold the settling run is that of 9ea58eb to the iteration: 38 cycles in lock from 302.4 ps, settled in 9 cycles, with a model_error_pct of 6.37. The short run, whose operating point now comes from source stepping, starts at the preset code 534 aimed 57.5 ps early and reads 52.0 ps at the first filtered sample (41.0 ps on 9ea58eb, with gmin stepping), with a correlation of −0.79 (−0.72), 8.002 mW (8.005 mW) and 50.54% (50.51%).

At ss_hot the settling run is that of 9ea58eb to the iteration (39 cycles in lock from 292.3 ps, model_error_pct 17.50), and the short run with its operating point by source stepping reads 89.4 ps at the first filtered sample against 89.7 ps, with a correlation of −0.88, 5.645 mW and 48.30% against −0.88, 5.645 mW and 48.32%.

### The CI run on 2190bfc

These figures come from the whole CI run on a clean clone at commit 2190bfc (`.ci/run`, every bench at once, eight jobs), with the product's logic and the schematic of every block, and the bench as committed with this guide apart from the TDC transfer's two sweeps, which came after it (settling allowance of 12 cycles, settling run without the characterizer but with its five flops on the reference, short run at the preset code beside the settling run, model oscillator a parabola through the readings).

| Quantity | tt | ss_hot | ff_cold |
|---|---|---|---|
| Form | whole | two-run | two-run |
| Band in use | 15 | 9 | 26 |
| Gain reading | 879.16 MHz at 205, 1125.27 MHz at 819, 400.8 kHz a code | 872.52 MHz at 205, 1075.28 MHz at 819, 330.2 kHz a code | 842.11 MHz at 205, 1126.14 MHz at 819, 462.6 kHz a code |
| Preset code | 487 (999.88 MHz) | 566 (999.89 MHz) | 534 (1000.88 MHz) |
| TDC step, zero-code skew | 41.20 ps, 22.2 ps | 53.83 ps, 32.0 ps | 32.87 ps, 21.6 ps |
| locked_cycles (rows lock_typical and lock_corners need 32) | 36 of 45, whole run | 40 of 48, settling run | 38 of 48, settling run |
| start_error_ps | 296.6, whole run | 291.8, settling run | 301.3, settling run |
| settle_cycles | 8 | 7 | 9 |
| error_rms_ps, error_locked_ps | 28.2, −10.1 | 32.6, −6.1 | 19.6, −1.9 |
| fine_code_locked | 486.5 | 565.9 | 533.0 |
| short run: preset, start error, correlation | | 566, 89.7 ps, −0.88 | 534, 48.4 ps, −0.78 |
| model_error_pct (row model_agreement, at most 20) | 12.1, whole run | 14.9, settling run | 5.8, settling run |
| power_mw | 6.537, whole run | 5.645, short run | 8.013, short run |
| duty_pct | 49.95, whole run | 48.31, short run | 50.56, short run |

At tt the whole run pulls the 296.6 ps start into the lock window of ±82.4 ps by reference edge 9, 8 cycles after the first filtered sample. The code steps from 487 to 480 two cycles after the first filtered sample and climbs back to 486 by edge 12. The error undershoots to −44 ps at edge 23 and then rises slowly through zero to about +28 ps at the end. The run ends with 36 cycles in lock, 4 more than lock_typical and lock_corners need.

At ss_hot the settling run settles in 7 cycles and ends with 40 cycles in lock, at code 565.9 and a mean error of −6.1 ps. Its short run starts at the preset code 566 with the divided edge aimed 94.2 ps early (1.75 TDC steps), which the first filtered sample reads as 89.7 ps, and the correlation of the code's move with the filter's response is −0.88.

At ff_cold the settling run pulls the 301.3 ps start into the lock window of ±65.7 ps in 9 cycles and ends with 38 cycles in lock, at code 533.0 and a mean error of −1.9 ps. Its short run starts at the preset code 534 aimed 57.5 ps early, read as 48.4 ps, and the correlation is −0.78. The proportional path moves the code by only 0.6 codes a TDC step at ff_cold (4.4 codes a step for a whole correction, times 0.135), so the start of 1.75 steps from zero error gives the correction a code or two to show.

The model now agrees with the transistors within 12.1%, 14.9% and 5.8%. Its oscillator had been a PCHIP curve through the readings, which turned their scatter into the local gain near the preset and made the model settle faster than the runs, by 23.1%, 22.8% and 23.9% in the CI run on commit 552f36d (see the failure note on the model settling faster than the settling run). The transistor side still settles a little more slowly than the model and undershoots less (at ss_hot 51.3 ps against 22.1 ps at cycle 9 and −23.8 ps against −58.5 ps at cycle 15, at tt −24.3 ps against −64.2 ps at cycle 15).

### Earlier CI runs

The whole CI run at commit 1c68d90, the first with the model bench beside it, took 3992 s of CPU for the bench at tt (readings 602 s, placement 77 s, the whole run 3312 s, 73.6 s a reference cycle), 2022 s at ss_hot (settling run 443 s and short run 908 s, side by side) and 4521 s at ff_cold (settling run 1318 s and short run 2252 s, side by side), from minute 17 to 90, 23 to 52 and 30 to 83 of signoff. The readings gave the same band, gain, preset, TDC step and zero-code skew as the CI run at commit 86a1e6f at every corner. The whole run at tt gave 36 cycles in lock from 296.8 ps, 6.54 mW, 49.95% and a model_error_pct of 13.6. At ss_hot the settling run kept 39 cycles in lock from 292.3 ps (40 before) and its model_error_pct moved from 14.9 to 17.5, with the short run unchanged (correlation −0.88 from 89.7 ps, 5.64 mW, 48.32%). At ff_cold the settling run kept 38 cycles from 302.4 ps with a model_error_pct of 6.4, and the short run started 41.0 ps from zero error instead of 51.0 ps, with a correlation of −0.72 (8.01 mW, 50.51%). Between the two runs the TDC and the replica line lost the nodesets of their inverter chains and the sense flops kept one on q alone (TDC guide), which is the only change to what these decks simulate. The cause of the moves at ss_hot and ff_cold was not traced further.

The whole CI run at commit 2190bfc took 3844 s of CPU for the bench at tt (the whole run 3218 s, 71.5 s a reference cycle), 1929 s at ss_hot (settling run 420 s and short run 905 s, side by side) and 4525 s at ff_cold (settling run 1289 s and short run 2385 s, side by side). The jobs ran from minute 28 to 94, 29 to 54 and 30 to 84 of signoff, so the bench at tt is now the longest job. A run at ss_hot through `signoff sim` with the transfer's two sweeps (the bench as committed with this guide) gave the same figures to the last printed digit but the short run's start error (89.73 ps against 89.71 ps), in 21 minutes of wall time.

A whole `.ci/run` on a clean clone at commit 552f36d (every bench at once, eight jobs, the machine also carrying other runs from its 47th minute) ran the bench before the TDC's readings moved beside the oscillator's, with the short run started from the settling run's state and the model's PCHIP oscillator. It gave the same figures as the single runs at every corner: 36, 40 and 38 cycles in lock, power 6.54, 5.64 and 8.00 mW, duty 49.95%, 48.27% and 50.53%, short-run correlations −0.82 and −0.40, and model_error_pct 23.1, 22.8 and 23.9. The bench took 4413 s of CPU at tt (the whole run 3421 s, 76.0 s a reference cycle), 2416 s at ss_hot and 5053 s at ff_cold (settling run 1289 s, short run 2452 s), and the ff_cold job ran for about 90 minutes of wall time from minute 22 of signoff. The plot `doc/img/lock_tt.png` comes from its whole run at tt.

After the TDC's readings moved beside the oscillator's and its decks took KLU, the bench ran once more at ss_hot through `signoff sim`, beside two other loop runs. It gave the same TDC step, zero-code skew and dither shifts to the last printed digit and the same figures (40 cycles in lock, 5.643 mW, 48.27%, correlation −0.82, model_error_pct 22.81), in 29 minutes of wall time against about 44 in the CI run, with the three readings at 513 s of CPU against 880 s.

An earlier whole run, on the form of the bench before this one (53 cycles at tt, a 56-cycle settling run with the characterizer, and a short run one TDC step from the settled phase), ended with 44 cycles in lock at tt from the same start. Its ss_hot bench stopped at the short run's sign check with a correlation of +0.33 (see the failure note on the short run's correction at ss_hot), and its ff_cold settling run took 3037 s of CPU (see the failure note on the settling run's CPU time at ff_cold) before CI's ceiling ended it.

## Development loop

The earlier development loop, which drove the first loop logic with a behavioural TDC inside the logic model, was removed with that logic. The settling run of the two-run form is the same kind of deck with the product's logic: a behavioural DCO and divider around the transistor TDC.
