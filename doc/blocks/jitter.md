# Random-jitter estimate

The specification's jitter row holds the integrated jitter of the output clock from 10 kHz to 31.25 MHz at the typical corner to at most 14 ps rms (stretch 11 ps). ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure is an estimate. It is built from sensitivities that transients of the schematic measure and from the device noise that `.noise` gives at the oscillator's bias points, and it is labelled as an estimate wherever it is printed. `model/jitter.py` computes it, and its decks are in `benches/jitter/`.

## Method

### Loop transfer

Every source is shaped by the sampled loop at 62.5 MHz: the PI filter with proportional gain 0.135 and integral gain 0.008 per UI, the 1.5-cycle delay of the code (half of each code's effect lands in each of the two reference periods that it spans) and the DCO as an integrator, at a normalised loop gain of 1 when the estimate runs alone (the model bench passes its open loop with the loop gain that it finds at the corner). The open loop is the one in `model/bandwidth.py`, which gives a -3 dB bandwidth of 2.65 MHz and a phase margin of 52°. Sources on the reference side (the TDC) reach the output through H = L/(1 + L), and sources on the DCO side through 1 − H = 1/(1 + L). The output phase is taken at the sampling instants, so the intersample shape of the correction is left out. The reference clock is taken as noiseless.

### DCO

One transient of the oscillator fixture (bias reference, fine DAC, core, both restores, clock buffer with the serializer's load, kit buffers on the codes) runs at the band and code that give 1.0 GHz, with 5 ps time steps. After 12 ns it kicks 24 small charges (8 fC, 20 ps triangles) into the three ring nodes, 8 a node, two periods apart and spread over the period. One least-squares fit over every rising edge of the ring gives the period and the shift of the edges after each kick, leaving out the first edge after a kick while the amplitude recovers. A shift over the kick's charge is the impulse sensitivity in seconds per coulomb. Each kick's phase is counted from the rising edge of its own node, and the three nodes fall on one curve, which is interpolated over the period.

The same transient kicks 1 fC into the footers' gate line (`fine_i`) and then into the headers' gate line (`vp`), each followed by six periods, which gives the oscillator's sensitivity to charge on those lines.

The node voltages of one unkicked period give 12 bias points. At each one, the noise deck holds the three ring nodes at their voltages through noiseless 1 Ω senses and runs `.noise` from 10 kHz to 1 GHz at five points a decade (dense solver, since KLU breaks `.noise`), so a sense voltage reads the noise current into its node. The sweep covers the integration band and the carrier, which is all that the estimate reads. The white part is the node's total noise at the carrier frequency, weighted by the square of the sensitivity at that phase and averaged over the period. The flicker part comes from each stage device alone (header, inverter pair and footer): its 1/f noise at each phase is weighted by the sensitivity and by the sign of its current into the node, summed over the period and squared, since one device's slow noise is the same source at every phase.

The starving current carries the noise of the starving mirror (`xmp_fixed`, the footer diode `xmn_ref`), the fine DAC's units and mirrors, and the bias reference. `.noise` with a test current into `fine_i` refers each device's noise to a current into that line, and the kick on `fine_i` turns it into edge delay. The header line's own devices (`xmn_pref`, `xmp_pref`) are referred to `vp` and its kick in the same way. A run whose device contributions do not add up to the output noise, or that holds a negative or non-finite density, is refused.

### Bias reference

The bias reference's devices are the `xbias` group of the `fine_i` run above, reported as their own term.

### TDC quantisation

The subtracted dither whitens the TDC error, so each sample carries a uniform error of one step, step²/12, white at the reference rate. The step is the TDC transfer at the corner (`hunker_tick/tdc.py`, 12 skews).

### DAC quantisation

The first-order modulator on the fraction bits shapes the code error by 1 − z⁻¹. Since the DCO integrates frequency into phase, the phase error that it leaves is white, with one LSB worth T_ref · K_DCO / f_0 of time (K_DCO is the DCO's gain per code, from the code step below). It enters on the DCO side.

### DAC code-step excursion

The end of the transient steps the fine code from c − 1 to c and back, 30 ns apart, where c is the multiple of 32 nearest the lock code, because the carries showed the largest excursions on the step bench. The fine bits come from sources with 100 ps edges behind 1 kΩ into the fixture's kit buffers, as on the step bench, and the excess phase against an instantaneous frequency step is computed at every edge as the step bench computes it. The mean excess over the 16 ns after each step is the part that falls in the band. The code moves up or down with equal odds in a share p of the cycles, and the term takes the largest variance over p. It is added at the output unfiltered, since the excursion has mostly decayed by the next sampling edge. Every move is taken as a carry, so this term is an upper bound.

### Integration

Each source's output spectrum (one-sided, in s²/Hz of time error) is integrated from 10 kHz to 31.25 MHz over 400 log-spaced points, exactly for a power law between points. The terms are independent and add in power.

## Running it

The model bench prints `model.jitter_rms_ps` at tt. The kick transient and the noise deck need only the band and the lock code, so the bench starts them (`oscillator_runs`) as soon as it has the band tables and curves of both temperature ends, beside its TDC and pump readings, and calls `estimate(settings, workdir, loop, runs)` with their result once the loop is known. With `loop` a dict holding `band`, `code` and `tdc_step_s` from the bench's own block runs, the estimate costs the kick transient and the noise deck alone. Run alone, it first searches the band and code as the loop bench does and measures the TDC transfer:

    signoff sim benches/jitter/jitter_runs.toml jitter --corner tt

The bench prints every term as a figure and keeps the spectra in `build/jitter/phase_noise_tt.npz`, from which `make phase-noise-plot` draws `doc/img/phase_noise_tt.png`.

| Figure | Meaning |
|---|---|
| jitter_rms_ps | total, 10 kHz to 31.25 MHz (estimate) |
| jitter_dco_ps | DCO: ring devices and starving current (mirror, DAC units) |
| jitter_dco_ring_white_ps, jitter_dco_ring_flicker_ps, jitter_dco_starving_ps | parts of the DCO term |
| jitter_bias_ps | bias reference through the starving current |
| jitter_tdc_ps | TDC quantisation with subtracted dither |
| jitter_dac_quantisation_ps | fine-code quantisation with first-order shaping |
| jitter_dac_step_ps | fine DAC code-step excursion |
| phase_noise_free_1mhz_dbc | free-running DCO phase noise at 1 MHz, bias included |
| isf_rms_ps_per_fc | rms impulse sensitivity of the ring nodes |
| dco_gain_khz_per_code | DCO gain across the stepped code |
| step_mean_up_ps, step_mean_down_ps, step_peak_up_ps, step_peak_down_ps | excursion of the two steps |
| cpu_s | CPU time of the estimate, ngspice included |

## Results at tt

Every figure below is an estimate from one run of the schematic (no layout), `signoff sim benches/jitter/jitter_runs.toml jitter --corner tt`. The search found band 15 with code 487 at 999.9 MHz, and the kick record ran at code 479 (999.8 MHz), next to the carry into 480. The TDC step was 41.2 ps.

| Term, 10 kHz to 31.25 MHz | Jitter (ps rms, estimate) |
|---|---|
| DCO, ring devices, white | 2.96 |
| DCO, ring devices, flicker | 3.97 |
| DCO, starving current (mirrors, DAC units) | 47.6 |
| DCO, all | 47.9 |
| Bias reference | 68.2 |
| TDC quantisation, dithered (41.2 ps step) | 4.32 |
| DAC quantisation, shaped (439 kHz a code) | 2.16 |
| DAC code-step excursion (upper bound) | 4.09 |
| Total | 83.6 |

The estimate is six times the specification's 14 ps, so the jitter row fails. The ring's own devices, the TDC and the DAC come out near their budgets in the architecture's Budgets table and design review (DCO 3 ps, TDC 4.6 ps, DAC 2.2 to 2.8 ps), but that budget counted no frequency noise from the starving current. The ring's frequency follows that current, and a charge of 1 fC on the footers' gate line moves the later edges by 10.1 ps (a current sensitivity of about 10 MHz/µA), so the noise of every device that sets the current is frequency noise. The free-running phase noise at 1 MHz is −69.8 dBc/Hz, of which the ring's own devices give −94.4 dBc/Hz.

| Starving-current source | Jitter (ps rms, estimate) |
|---|---|
| Bias reference, every device (largest: the output diodes `xmn_out`, `xmn_pout`, then the PTAT core) | 68.2 |
| Footer diode `xcore.xmn_ref`, mostly flicker | 43.0 |
| Header diode driver `xcore.xmn_pref` | 15.9 |
| Fine DAC, all units and mirrors | 11.3 |
| Fixed starving source `xcore.xmp_fixed` | 5.1 |
| Header diode `xcore.xmp_pref` | 3.1 |

The footer and header lines each copy one small finger (2.5 µm by 0.3 µm) 26 times into every stage, so that finger's flicker is the starving current's flicker. The bias reference's 10 µA units reach the starving current through a gain of about seven (five units in `xmp_fixed` and about two in the DAC's bias), with nothing to filter them below the bias line's own pole.

A noise deck alone, run on the same kick record with a low-pass filter on the bias line into the DAC and the core (`res_high_po_0p35` of 500 µm and 7.2 pF of `cap_mim_m3_1`, a pole near 50 kHz), brings the bias term from 68.2 ps to 3.5 ps and leaves the rest as it was. A second such deck, with the same filter and with the footer diode `xmn_ref`, `xmn_pref` and `xmp_pref` four times as wide and four times as long (the same W/L), gives 17.5 ps for `xmn_ref`, 6.6 ps for `xmn_pref` and 22.9 ps for the starving current in all, or about 24 ps in total, with the DAC's bias diode `xdac.xmn_bias` next in line. Both were deck changes for the estimate only, on the unchanged kick record, not changes of the design.

The kick fit left 152 fs rms on the edges. The three ring nodes gave one impulse sensitivity curve with an rms of 0.51 ps/fC. The steps from 479 to 480 and back left a mean excess of −8.7 ps and −0.6 ps over the following 16 ns, with peaks of −17.4 ps and −10.5 ps, as the step bench found for the same step (−17.4 ps and −10.3 ps).

The run took 1215 s of CPU, with the band search and the TDC transfer, on a machine with about 13 jobs for 8 cores. Called as the model bench calls it, with band 15, code 487 and the 41.2 ps step passed in, the estimate gave the same figures in 411 s of CPU under the same load, with the code step's last hold shortened to the 16 ns that it reads.

![Output phase noise at tt, estimate](../img/phase_noise_tt.png)

## Design attempts

Three changes of the starving path were tried on copies of the netlists, one after another, and each copy ran the estimate at tt as the model bench calls it, with band 15, lock code 487 and the 41.2 ps TDC step passed in. Each patch applies alone to the netlists and is kept as `tests/cases/dco_noise_attempt_1.patch` to `_3.patch`. None of them is in `spice/` yet, since the chosen one has to be landed with a rerun of the transistor loop. Every figure below is an estimate from the schematic (no layout).

| Attempt | Bias reference | Starving current | DCO, all | Total (ps rms, estimate) | Frequency at code 479 | Gain a code |
|---|---|---|---|---|---|---|
| none (Results at tt) | 68.2 | 47.6 | 47.9 | 83.6 | 999.8 MHz | 439 kHz |
| 1: filter on the bias line | 3.51 | 47.9 | 48.1 | 48.7 | 999.8 MHz | 445 kHz |
| 2: filter, reference at 8 fingers | 3.61 | 24.6 | 25.2 | 26.4 | 998.8 MHz | 590 kHz |
| 3: larger filters, reference at 26 fingers, DAC gate line filtered | 0.59 | 11.9 | 13.1 | 14.8 | 996.5 MHz | 577 kHz |

### Attempt 1, a filter on the bias line

The bias line gets a low-pass filter where it enters each block: 500 µm of `res_high_po_0p35` (about 470 kΩ) in series and 7.3 pF of `cap_mim_m3_1` to vdd, a pole near 47 kHz, once in `dco_core` ahead of `xmp_fixed` and once in `fine_dac` ahead of `xmp_bias`, `xmp_casb` and `xmp_nvh`. It carries no current, so the operating point is the same, and the kick record ran at 999.78 MHz with 445 kHz a code. The bias term fell from 68.2 ps to 3.51 ps, as the noise deck alone had shown, and the total to 48.7 ps, which leaves the footer diode `xmn_ref` (43.2 ps) in charge. The filter's time constant is 3.4 µs, so the gate line takes about 25 µs to settle within 0.1% after the bias reference starts. The logic's bias wait is 32 reference cycles by default and at most 504 (8 µs), so it would have to grow to about 1600 cycles, or a switch across each resistor would have to short it during the wait. Run: the jitter estimate at tt (`make jitter`, with band 15, code 487 and the 41.2 ps TDC step passed in) on a copy of the project with `tests/cases/dco_noise_attempt_1.patch` applied.

### Attempt 2, a lower mirror ratio

On top of attempt 1, the reference side of both gate lines carries eight fingers of the stage devices (`xmn_ref`, `xmn_pref` and `xmp_pref` at m = 8), so the footers and headers copy it 26 to 8, and the input current is raised eightfold to keep the starving current: `xmp_fixed` at 40 bias units and the DAC's output mirror `xmp_out` at 1:8. The fingers keep the stage devices' size, so the mirror ratio does not move with the length. The flicker of the reference fingers falls by eight in power against the current that they set, and `xmn_ref` fell from 43.2 ps to 19.6 ps. The DAC's share rose, since the ring's gain a code rose by a third (590 kHz at the carry into 480), and its bias diode `xdac.xmn_bias` (9.4 ps), its units (7.7 ps together), `xdac.xmp_bias` (4.4 ps) and the sum diode `xdac.xmp_sum` (4.4 ps) came next. The total was 26.4 ps. The supply current at the deck's operating point rose from 1.83 mA to 2.74 mA, about 1.6 mW more. The gate-line kicks of this attempt and the next were raised to 8 fC and 16 fC in the copy's estimate, because the stiffer lines left a 1 fC kick's shift below the fit's residual and the header line's sign came out wrong. Run: the jitter estimate at tt (`make jitter`, with band 15, code 487 and the 41.2 ps TDC step passed in) on a copy of the project with `tests/cases/dco_noise_attempt_2.patch` applied.

### Attempt 3, the DAC's gate line filtered apart

On top of attempt 2, the mirror ratio goes to one to one (26 reference fingers, `xmp_fixed` at 130 bias units, `xmp_out` at 1:26), both bias-line filters get 29 pF (a pole near 12 kHz, which also quiets the resistor's own noise near the loop bandwidth), and the DAC's unit gate line `nbias` is filtered apart from its diode `xmn_bias` by 470 kΩ and 29 pF (a pole near 10 kHz with the units' own gates). The switches, `sum` and the output mirror, which carry the code, are left as fast as they were. The reference fingers' share fell to 8.9 ps for `xmn_ref` and 2.4 ps for `xmn_pref`, the DAC's bias diode and bias unit left the list, and the bias reference fell to 0.59 ps. What is left of the starving current is mostly the DAC's signal path: its units (2.3 ps for each of the seven segments that are on, 6.1 ps together) and the sum diode `xdac.xmp_sum` (3.5 ps). The total was 14.8 ps, with 13.1 ps from the DCO, 4.3 ps from the TDC, 4.4 ps from the code steps and 2.8 ps from the DAC's quantisation. The kick record ran at 996.5 MHz at code 479 with 577 kHz a code at the carry, and the code-step excursion stayed as small as before (mean −6.6 ps up, 2.2 ps down). The supply current at the deck's operating point was 5.09 mA, 3.26 mA (about 5.9 mW) more than attempt 1, so the IP would draw about 12.5 mW against the specification's 20 mW. The two filters in series have time constants of 13.5 µs and about 17 µs, so the starving current takes about 120 µs to settle at start-up, about 7500 reference cycles of bias wait, which also rules out the 15 µs cold start of the stretch row unless switches across the resistors short them during the wait. Run: the jitter estimate at tt (`make jitter`, with band 15, code 487 and the 41.2 ps TDC step passed in) on a copy of the project with `tests/cases/dco_noise_attempt_3.patch` applied.

The dco bench itself could not finish on the loaded machine before these notes were written, so its deck ran on attempt 3 and on the unchanged netlists with only the points below (the dco bench's deck cut to these points, on a copy with attempt 3's patch and on the unchanged netlists). Band 15 spans 776.6 to 1195.1 MHz against 784.4 to 1203.3 MHz unchanged, so the fine range (418.5 MHz against 418.9 MHz) holds and the band moves down by 1%. The higher gain at the carry is therefore a local step of the DAC, not a wider range. At code 487 the ring ran at 995.1 MHz against 999.4 MHz, with a 49.8% duty cycle in both, and the DCO's supply drew 11.53 mW against 5.65 mW, so the IP would draw about 12.5 mW against the specification's 20 mW. Band 31, the lowest, spans 524.4 to 823.2 MHz against 529.3 to 830.6 MHz, and a dco bench run on attempt 3 that was stopped unfinished gave 2022.8 MHz at the top of band 0 against 2031.4 MHz, so the band edges keep their margin to 875 and 1125 MHz. The band overlaps were not measured. Attempts 1 and 2 got no dco bench run; attempt 1 leaves the operating point as it was (999.8 MHz at code 479 in its kick record), and attempt 2 ran at 998.8 MHz there.

### Where it stands

Attempt 3 is the best, at 14.8 ps, 0.8 ps over the specification's 14 ps, so the jitter row still fails, and the stretch row's 11 ps is further off. It is the attempt to land, with bypass switches on the filter resistors for start-up and after the DCO bench and the transistor loop have been rerun on it, because it moves the frequency of a code down by about 0.4% and raises the DAC's step at the carry into 480 by about 30%, and its band overlaps have not been measured. Two further steps are likely to bring the row under 14 ps, though neither has been run: a reference at twice the stage devices' current would take `xmn_ref` from 8.9 ps to about 6.3 ps for about 6 mW more, and larger DAC units and a larger sum diode would cut the DAC's 7 ps.

## Open points

- The jitter row fails. The best of three design attempts (see Design attempts) gives 14.8 ps against the specification's 14 ps, and the starving current still sets the figure. The failure note "Starving-current noise sets the DCO's phase noise" holds the details.
- The code-step term takes every code move as a carry into a multiple of 32 and the worst share of moving cycles, so it is an upper bound. The step bench saw single-bit steps with a quarter of that excursion.
- The loop is taken at its nominal gain of 1 and the reference as noiseless. Intersample behaviour of the correction and the noise of the clock buffer and restore stages are left out.
- The ring's bias points freeze the gate lines and the inner nodes of each stage at their DC solution for the held ring node voltages.
