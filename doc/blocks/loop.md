# Closed loop on transistors

The `loop` bench closes the PLL at 1.0 GHz and N = 16 with every analog block as its transistor netlist and the loop logic in ngspice's d_cosim on Icarus. It starts from preset codes with the divided edge 300 ps early at the first filtered sample, and it runs 46 reference cycles (0.74 µs). You run it at one corner with:

    signoff sim signoff/hunker_tick.toml loop --corner tt

## The deck

| Block | Instance | Driven by | Load |
|---|---|---|---|
| bias_ref | xbias | supply | fine DAC, ring, charge pump mirrors |
| fine_dac | xdac | logic's fine code through ten sky130_fd_sc_hd__buf_2 | ring starving node |
| dco_core | xcore | band code from a sky130_fd_sc_hd__conb_1 tie | two dco_restore, 12 fF a node inside |
| dco_restore | xrestore_clock, xrestore_divider | ring output | clk_buffer with 5 fF, divider with 10 fF |
| clk_buffer | xbuffer | restore stage | two sky130_fd_sc_hd__clkbuf_16 inputs and 100 fF (the serializer clock root) |
| divider | xdivider | restore stage, ratio 16 from a tie | TDC with 10 fF |
| tdc | xtdc | reference, divided clock, dither through two sky130_fd_sc_hd__buf_1 | bridges into the logic |
| characterizer | xcharacterizer | reference, tap and cal_omit from a tie, int_reset from a pulse through a kit buffer | a kit buffer on chr_bit |

The reference is a pulse source with 100 ps edges behind 50 Ω and two kit inverters, with 20 fF of wire. The analog edges enter the logic through adc_bridge at vdd/2. The logic drives its outputs through dac_bridge into kit buffers. The IP's blocks share one supply (`vsupply`), whose current gives the power. The reference drivers, the logic's output buffers and the serializer's own cells have separate supplies, because their power belongs to the stimulus, to the logic and to the serializer.

The logic is `rtl/` compiled with `benches/loop_cosim.sv`, which fixes the register values for the run and holds the preset for five reference cycles while the normalisation settles. The characterizer runs a plain reading at tap 32 with its integrator reset for the first 100 ns. Its result is not used by the logic in this run.

At the operating point the logic has not yet driven its outputs, so the bridges give 0 V, and an initial condition holds each fine-code buffer output at its preset level and one ring node at 0 V so that the ring starts.

## Sequence

1. The bench reads the DCO through the oscillator fixture at this corner, as the band search and gain reading would. It measures the mid code (512) of bands 0 and 31, predicts the band whose mid code is nearest 1.0 GHz from the period, which is linear in the band, and steps to the neighbouring band while that comes nearer. It then measures codes 205 and 819 (20% and 80% of the fine range), which give the inverse-gain register. The preset is the code nearest 1.0 GHz on the measured curve: the two-code line gives the first guess, and secants to the reading on the far side of the target refine it until it lies within half a code (see the failure note on the preset off the bowed curve).
2. It measures the TDC transfer at this corner (12 skews, straight-line fit), which gives the TDC step and the zero-code skew. In the product the step comes from the characterizer's previous reading. Here it comes from the TDC itself, because a characterizer reading takes 0.5 ms.
3. A placement run of the oscillator and the divider alone, at the preset code from kit ties, gives the divided edges until the first filtered sample. The loop is open until then, so these edges hold for the loop run. The reference delay is then set so that the divided edge leads the first filtered sample by 300 ps, with the first reference edge no earlier than 2 ns.
4. The loop run takes 46 reference cycles.

Every run of the bench uses trap with KLU, reltol 2e-3 and a largest step of 30 ps, so the fixture, the placement run and the loop deck run the DCO at the same frequency.

## Judging lock

The phase error of each reference cycle is the reference edge time less the divided edge time less the zero-code skew, with both edges taken at the TDC's inputs at vdd/2. A reference cycle is the window of one period centred on its edge. A cycle is in lock when exactly one divided edge falls in its window and the error is within ±2 TDC steps. `locked_cycles` counts the cycles in lock at the end of the run without a break. Power and duty are averaged over those cycles. The bench prints its figures only after the loop run has completed and been judged. A table that ends early, a wrong count of reference edges or a failed simulation makes it exit non-zero with no figure.

| Figure | Meaning |
|---|---|
| locked_cycles | cycles in lock at the end of the run |
| power_mw | mean power of the IP's supply over the locked cycles |
| duty_pct | duty cycle at the serializer clock root over the locked cycles |
| settle_cycles | cycles after the first filtered sample until the loop stays in lock |
| start_error_ps | phase error at the first filtered sample |
| error_rms_ps | rms phase error over the locked cycles |
| fine_code_locked | mean fine code over the locked cycles |
| cpu_s | CPU time of the placement run and the loop run |
| band, preset_code, preset_mhz, gain_khz_per_code | the DCO reading and presets |
| preset_offset_pct | divided frequency of the placement run against 62.5 MHz |
| tdc_step_ps, tdc_zero_skew_ps | the TDC transfer at this corner |

At tt the bench also writes `build/loop/lock_tt.csv`, one line a reference cycle. This command turns it into the lock plot:

    .venv/bin/python scripts/plot_lock.py build/loop/lock_tt.csv doc/img/lock_tt.png

`make lock-plot` runs the same command.

## Simulation settings and run time

The deck holds about 3000 transistors, of which the TDC (1070) and the characterizer (1295, its replica line 1026) hold 80%. The ring sets the time step everywhere, so every device is evaluated at every time point, and device evaluation takes 80% of the CPU time. Each time point takes about five Newton iterations in every setting tried.

CPU time a reference cycle, from profiling runs of six cycles of the whole deck at tt (schematic). The first column is the fine DAC that the loop used before its rebuild (see the failure note on the fine DAC's carry glitch). Runs on this machine vary by about 10% with its load.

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

The run itself was shortened as well. The settling from 300 ps takes 6 to 7 cycles after the five preset cycles, so 46 cycles leave two to spare above the 32 that the row needs. The first reference edge comes 2 ns to 18 ns into the run instead of 5 ns to 21 ns. The placement run holds the oscillator and divider only, and it costs about 45 s instead of the 3.2 cycles of the whole deck (about 150 s) that placed the phase before. The TDC transfer takes 12 skews instead of 24, and the oscillator runs near the target stop after 24 ns.

A corner then costs this much CPU on this machine, in the runs of the results below:

| Part | tt | ss_hot |
|---|---|---|
| DCO readings (9 runs) | 77 s | 72 s |
| TDC transfer (12 skews at 10 ps steps) | 157 s (122 s alone) | 130 s |
| placement run | 41 s | 51 s |
| loop run, operating point included | 1781 s (137 319 iterations) | 1689 s (128 871 iterations) |
| whole bench | 2056 s | 1940 s |

An earlier run of the bench at tt with 48 cycles took 1679 s for its loop run (145 813 iterations), 11.5 ms an iteration against 13.0 ms in the run above. The load of the machine therefore moves a corner between about 31 and 34 minutes of one core, a little over the 30 minutes that CI aims at. The configuration gives the bench 60 minutes, for CI runs every bench at once.

## Results

Runs through `signoff sim`, schematic, every analog block on transistors, 46 reference cycles:

| Quantity | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band in use | 15 | 9 | 26 |
| Gain reading | 879.2 MHz at 205, 1125.3 MHz at 819, 400.8 kHz a code | 872.5 MHz at 205, 1075.3 MHz at 819, 330.2 kHz a code | 842.1 MHz at 205, 1126.1 MHz at 819, 462.6 kHz a code |
| Preset code | 487 (999.88 MHz) | 566 (999.89 MHz) | 534 (1000.88 MHz) |
| DCO at the preset in the placement run | -0.032% | -0.016% | +0.011% |
| TDC step, zero-code skew | 41.20 ps, 22.2 ps | 53.83 ps, 32.0 ps | 32.87 ps, 21.6 ps |
| start_error_ps | 298.2 | 288.2 | no operating point |
| settle_cycles | 7 | 6 | |
| locked_cycles (rows lock_typical and lock_corners need 32) | 34 | 35 | |
| power_mw | 6.615 | 5.728 | |
| duty_pct | 49.96 | 48.32 | |
| error_rms_ps | 19.3 | 34.9 | |
| fine_code_locked | 486.2 | 564.2 | |
| cpu_s | 1823 | 1740 | |

At tt the loop pulls the 300 ps error into the lock window in seven cycles without overshoot, and the fine code then dithers between 486 and 488. From cycle 15 on the phase error stays between -12 ps and +21 ps of the TDC's zero. At ss_hot it stays between +6 ps and +52 ps, rising over the last ten cycles, while the logic reads -2 to +3 quarter steps, so the loop sits within one TDC step (54 ps) of its zero as the TDC sees it. The marker at cycle 0 of the plot is the first reference edge, which comes before the divider's first output edge. The TDC transfer reads odd codes about as often as even ones (5 of 12 at tt, and 8 of 16 in a run with 16 skews), so the rebuilt sense flop no longer favours alternate taps in the loop deck either.

At ff_cold the loop deck has no operating point, so the run stops before its first time point and the rows of this corner stay open (see the failure note on the loop deck's operating point at ff_cold). The DCO readings, the TDC transfer and the placement run complete at ff_cold.

![Lock transient at tt](../img/lock_tt.png)

## Development loop

`make loop-behavioural` runs a development deck with behavioural blocks (not a product bench, and not run in CI): a DCO as a phase integrator with the gain of the oscillator's design target, a divider on its phase and a TDC model in Verilog, around the same logic in d_cosim. With `--transistors divider,tdc,characterizer,dco` (any of them) you can swap blocks for their transistor netlists one at a time. It writes its per-cycle record to `build/dev/loop/behavioural/lock_cycles.csv`.
