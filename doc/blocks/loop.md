# Closed loop on transistors

The `loop` bench closes the PLL at 1.0 GHz and N = 16 with every analog block as its transistor netlist and the loop logic in ngspice's d_cosim on Icarus. It starts from preset codes with the divided edge 300 ps early at the first filtered sample, and it runs 72 reference cycles (1.15 µs). You run it at one corner with:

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

## Sequence

1. The bench reads the DCO through the oscillator fixture at this corner, as the band search and gain reading would. It measures the mid code (512) of bands 0 and 31, predicts the band whose mid code is nearest 1.0 GHz from the period, which is linear in the band, and measures that band and its neighbours until the nearest is found. It then measures codes 205 and 819 (20% and 80% of the fine range). The gain gives the inverse-gain register, and the straight line between the two codes gives the preset for 1.0 GHz.
2. It measures the TDC transfer at this corner (24 skews, straight-line fit), which gives the TDC step and the zero-code skew. In the product the step comes from the characterizer's previous reading. Here it comes from the TDC itself, because a characterizer reading takes 0.5 ms.
3. A first run of 3.2 reference cycles gives the divided edges at the preset code. The loop is open until the first filtered sample, so these edges hold for the long run. The reference delay is then set so that the divided edge leads the first filtered sample by 300 ps.
4. The long run takes 72 reference cycles with trap and a largest step of 20 ps (50 steps a DCO cycle).

## Judging lock

The phase error of each reference cycle is the reference edge time less the divided edge time less the zero-code skew, with both edges taken at the TDC's inputs at vdd/2. A reference cycle is the window of one period centred on its edge. A cycle is in lock when exactly one divided edge falls in its window and the error is within ±2 TDC steps. `locked_cycles` counts the cycles in lock at the end of the run without a break. Power and duty are averaged over those cycles.

| Figure | Meaning |
|---|---|
| locked_cycles | cycles in lock at the end of the run |
| power_mw | mean power of the IP's supply over the locked cycles |
| duty_pct | duty cycle at the serializer clock root over the locked cycles |
| settle_cycles | cycles after the first filtered sample until the loop stays in lock |
| fine_code_locked | mean fine code over the locked cycles |
| cpu_s | CPU time of the two transistor loop runs |
| band, preset_code, gain_khz_per_code | the DCO reading and presets |
| tdc_step_ps, tdc_zero_skew_ps | the TDC transfer at this corner |
| start_error_ps | phase error at the first filtered sample |

At tt the bench also writes `build/loop/lock_tt.csv`, one line a reference cycle. `scripts/plot_lock.py build/loop/lock_tt.csv doc/img/lock_tt.png` turns it into the lock plot.

## Run time

The deck holds about 2600 transistors, of which the TDC and the characterizer hold 80%. In the tt run below each Newton iteration cost 10.3 ms, and each time point took 4.4 iterations at 17.3 ps a step on average, so a reference cycle costs about 43 s of CPU. The whole bench at tt takes about an hour, which is longer than a corner may take in CI (30 minutes), so the configuration gives the bench 150 minutes. XSPICE devices would lower the truncation tolerance of the whole circuit to 1, so the deck sets `xtrtol=7`. Device bypass is not used, because it moved the DCO frequency by 0.36%.

## Results

One run at tt through `signoff sim` (schematic, every analog block on transistors):

| Quantity | Value |
|---|---|
| Band in use | 17 (1000.04 MHz at code 512) |
| Gain reading | 880.18 MHz at code 205, 1107.92 MHz at code 819, 370.9 kHz a code |
| Preset code | 528 (inverse-gain register 10785) |
| DCO at the preset in the loop | 1003.98 MHz (+0.40%), because the tuning curve bows above the two-code line |
| TDC step, zero-code skew | 40.69 ps (step register 2667), 12.16 ps |
| Phase error at the first filtered sample | 300.1 ps |
| locked_cycles | 5 (row lock_typical needs 32: missed) |
| settle_cycles | 62 |
| power_mw | 6.43 |
| duty_pct | 48.2 |
| fine_code_locked | 507.8 |
| cpu_s | 3253 (both loop runs; 3598 s for the whole bench) |

The loop pulled the phase error from 1.3 ns to within a few tens of picoseconds three times, and each time a phase hit of 250 ps to 620 ps threw it out again. The hits come from the fine DAC when the code crosses 511/512 (see the failure note on phase hits from the fine DAC). Power and duty are taken over the last five cycles only.

![Lock transient at tt](../img/lock_tt.png)

## Development loop

`make loop-behavioural` runs a development deck with behavioural blocks (not a product bench, and not run in CI): a DCO as a phase integrator with the gain of the oscillator's design target, a divider on its phase and a TDC model in Verilog, around the same logic in d_cosim. With `--transistors divider,tdc,characterizer,dco` (any of them) you can swap blocks for their transistor netlists one at a time. It writes its per-cycle record to `build/dev/loop/behavioural/lock_cycles.csv`.
