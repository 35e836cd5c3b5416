# Random-jitter estimate

The specification's jitter row holds the integrated jitter of the output clock from 10 kHz to 31.25 MHz at the typical corner to at most 14 ps rms (stretch 11 ps). ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure is an estimate. It is built from sensitivities that transients of the schematic measure and from the device noise that `.noise` gives at the oscillator's bias points, and it is labelled as an estimate wherever it is printed. `model/jitter.py` computes it, and its decks are in `benches/jitter/`.

## Method

### Loop transfer

Every source is shaped by the sampled loop at 62.5 MHz: the PI filter with proportional gain 0.135 and integral gain 0.008 per UI, the 1.5-cycle delay of the code (half of each code's effect lands in each of the two reference periods that it spans) and the DCO as an integrator, at a normalised loop gain of 1 when the estimate runs alone (the model bench passes its open loop with the loop gain that it finds at the corner). The open loop is the one in `model/bandwidth.py`, which gives a -3 dB bandwidth of 2.65 MHz and a phase margin of 52°. Sources on the reference side (the TDC) reach the output through H = L/(1 + L), and sources on the DCO side through 1 − H = 1/(1 + L). The output phase is taken at the sampling instants, so the intersample shape of the correction is left out. The reference clock is taken as noiseless.

### DCO

One transient of the oscillator fixture (bias reference, fine DAC, core, both restores, clock buffer with the serializer's load, kit buffers on the codes) runs at the band and code that give 1.0 GHz, with 5 ps time steps. After 12 ns it kicks 24 small charges (8 fC, 20 ps triangles) into the three ring nodes, 8 a node, two periods apart and spread over the period. One least-squares fit over every rising edge of the ring gives the period and the shift of the edges after each kick, leaving out the first edge after a kick while the amplitude recovers. A shift over the kick's charge is the impulse sensitivity in seconds per coulomb. Each kick's phase is counted from the rising edge of its own node, and the three nodes fall on one curve, which is interpolated over the period.

The same transient kicks 1 fC into the footers' gate line (`fine_i`) and then into the headers' gate line (`vp`), each followed by six periods, which gives the oscillator's sensitivity to charge on those lines.

The node voltages of one unkicked period give 12 bias points. At each one, the noise deck holds the three ring nodes at their voltages through noiseless 1 Ω senses and runs `.noise` (dense solver, since KLU breaks `.noise`), so a sense voltage reads the noise current into its node. The white part is the node's total noise at the carrier frequency, weighted by the square of the sensitivity at that phase and averaged over the period. The flicker part comes from each stage device alone (header, inverter pair and footer): its 1/f noise at each phase is weighted by the sensitivity and by the sign of its current into the node, summed over the period and squared, since one device's slow noise is the same source at every phase.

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

The model bench calls `estimate(settings, workdir, loop)` at tt and prints `model.jitter_rms_ps`. When `loop` is a dict holding `band`, `code` and `tdc_step_s` from the model bench's own block runs, the estimate costs the kick transient and the noise deck alone. Run alone, it first searches the band and code as the loop bench does and measures the TDC transfer:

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

## Open points

- The jitter row fails by a factor of six. The bias line needs a filter at the oscillator, and the footer and header lines need reference devices whose flicker is far lower relative to their current, before the row can pass. `doc/failures/dco-starving-current-noise.md` holds the details.
- The code-step term takes every code move as a carry into a multiple of 32 and the worst share of moving cycles, so it is an upper bound. The step bench saw single-bit steps with a quarter of that excursion.
- The loop is taken at its nominal gain of 1 and the reference as noiseless. Intersample behaviour of the correction and the noise of the clock buffer and restore stages are left out.
- The ring's bias points freeze the gate lines and the inner nodes of each stage at their DC solution for the held ring node voltages.
