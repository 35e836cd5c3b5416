# Loop model

The loop model in `model/` is a sampled model of the PLL with one step a reference cycle. It runs on parameters that the `model` bench measures on the schematic blocks at each corner and at both ends of the temperature range, so the band search, the ratios 14 to 18, the cold start and the temperature ramp all run on measured curves. The rows of the specification that the model judges are the tracking bandwidth, the phase margin in fallback, the fine-code headroom and the lock time from a cold start, and at tt it hands the loop to the jitter estimate.

The bench is part of `signoff/hunker_tick.toml`, so CI runs it at every corner and judges the model rows there. You run it at one corner with:

    signoff sim signoff/hunker_tick.toml model --corner tt

## Equations

### Plant

The DCO runs at f(b, c, T) for band b and fine code c. Bands with full curves follow a least-squares cubic through their seven measured codes, and every other band follows the parabola through its codes 0, 512 and 1023, which keeps the ring's bow. Codes 0 and 1023 are read only for the bands near the targets (see Bands), and the model never runs the loop on another band. The fit matters for the local gain, because a single reading scatters by a few tenths of a percent (see Parameters), and an interpolation through the points would carry that into the slope as an error of up to 10%. Between the measured ends the frequency moves linearly with temperature:

f(b, c, T) = (1 − w) f(b, c, −40 °C) + w f(b, c, 125 °C), with w = (T + 40) / 165

The divider counts the DCO's cycles. Its phase φ runs from 0 to N, and a divided edge falls where φ passes a multiple of N. At each reference edge the lead of the divided edge over the reference edge is

t_lead = φ' / f, with φ' = φ mod N taken in (−N/2, N/2]

where f is the frequency of the half period before the edge. The TDC reads the count of ones

n = clip(16 + round((t_lead − t_0) / Δ + s_d), 0, 32)

where Δ is the TDC step, t_0 the zero-code skew and s_d the measured shift of dither code d in steps, all interpolated to the temperature. The range is ±16 steps, and n saturates at 0 and 32.

### Logic

The logic's arithmetic is mirrored in Python integers with the formats of the logic's guide (`model/filter.py`). The decode takes n as the position of the thermometer's edge after a majority of three neighbours, which is the count of ones for every word the model's TDC gives. The error is e = 4 (n − 16) − d in quarter steps, with the slip rule: a saturated word takes −64 when the synchronised count moved by 0 and +64 when it moved by 2 to 4. The count step that the rule sees is that between the falling edges k − 1.5 and k − 0.5. The filter is

I[k] = clip(I[k−1] − S_i e[k], 0, 1024 − 2^−20), u[k] = I[k−1] − S_d e[k]

with the scales S_p and S_i formed from the step ratio r, the ratio N, the inverse gain G and the gains K_p = 8847 and K_i = 524 (2^−16) exactly as the logic's registered steps form them, truncations and saturation included, and S_d = S_p + S_i rounded to 2^−12 code. Away from the clamps u[k] = I[k] − S_p e[k], the form of the first design, to within the rounding of S_d. With shaping the 12-bit fraction below the code LSB is carried to the next cycle, otherwise u is rounded. The dither is the logic's 15-bit LFSR. `tests/test_filter_kat.py` runs the RTL filter and decode against these functions on one sequence of 5017 cycles and 4000 words and requires every code, integrator, scale and decoded error to agree.

The word of reference edge k is captured on the falling edge k + 0.5 and its code is registered on the falling edge k + 1.5. The DCO therefore runs the first half of cycle k + 1 at u[k − 1] and the second half at u[k], and the phase advances over each half period at that half's frequency. For small errors this is the loop

L(z) = α (K_p + K_i z / (z − 1)) (z^−1 + z^−2) / (2 (z − 1))

where α is the loop gain over its nominal value, the product of the normalisation's error in r (reading against the true TDC step) and in G (gain reading against the local gain at the lock code).

### Start-up

The band search, the gain reader and the lock detector are modelled from the logic's sequence: band search at ratio 8 and code 512 with 32-cycle windows from the top bit down, keeping a bit while the count is at least the target, then a 128-cycle comparison with the neighbour across the target, and one more 128-cycle count at the end code when the search ends on band 31 above the target or on band 0 below it (a target that this count still misses stops the start with an error). The gain reader predicts the lock code from the band count with the nominal inverse gain (13653) and takes the logic's weighted count over 192 cycles at 205 codes either side. Each gain window samples the divided count once a cycle and sums the samples of its second half less those of its first, which gives the rate times (W/2)^2. The inverse gain is 64 × 410 × 2 U^2 over the difference of the two weighted counts, with U = W/8, and the preset code is interpolated to the target 2 N U^2 from the lower count. Both use the gain reader's integers, with the serial divider's saturation and a zero quotient read as 1. The logic takes the sample of rising edge k from the count of falling edge k − 1.5, and its code reaches the DCO 1.5 cycles after the gain reader's code register, so the model takes the samples 1, 2 ... W cycles after the code acts. One code follows the next after W + 6 cycles. The reading runs 2 W + 88 cycles (472) from the band search's done to PRESET, including the serial product and divisions, where the plain counts of the model before took 2 (W + 5). The band search keeps its plain counts, as the logic does, and each of its windows waits five cycles after its change, one cycle less than the logic's. PRESET takes six. LOCKED follows 32 cycles with |e| ≤ 8 and one divided edge a cycle. The divider's phase runs on between windows, and the phase at the change back to N is drawn from a seed. A search that ends on a band which, or whose neighbour, was not read at every code stops the model with an error (`Dco.check_measured`), so the scaled end codes of a far band never enter a figure.

### Characterizer

The characterizer model holds the charge on C_int in units of I T_ref. A frame that follows a 0 adds Δ/T_ref, one that follows a 1 removes 1 − Δ/T_ref, an omitted S0 pulse adds 1 − Δ/T_ref more, and every frame adds the pump offset c, measured at both temperature ends and interpolated between them. The bit is 1 while the charge lies above vref. Δ is the replica's fixed delay at tap 0 and that plus 32 stages at tap 32, from the lines bench at the temperature. `Characterizer.step` follows the frame timing of the characterizer guide, one call a reference cycle. The model's reading is the logic's: two calibration readings (1 in 8 and 1 in 4 omitted), then tap 0 and tap 32, 8192 frames each, and r = (y32 − y0) / 32 rounded to 2^−20. The reading therefore carries the 8192-frame quantisation and the measured difference between the replica and the TDC line.

### Noise

The DCO carries random period errors as a seeded sequence (`model.plant.PhaseNoise`). The errors of successive periods are independent with an rms of s, so the edges wander as a random walk, which is white frequency noise with

L(f) = f0³ s² / f²

s is sized from the free-running DCO noise of the jitter estimate at tt, −69.8 dBc/Hz at 1 MHz from 1.0 GHz with the ring, the starving current and the bias reference together (jitter guide, Results at tt). That gives s = 10.2 ps a period, or 40.9 ps over a reference cycle at N = 16. The whole of L(1 MHz) is taken as white frequency noise, although the estimate finds the starving current's flicker there as well, so the model is somewhat noisier than the estimate near and above the loop bandwidth. Through 1/(1 + L) at a loop gain of 1 it integrates to 94 ps rms from 10 kHz to 31.25 MHz, against 83.3 ps for the estimate's DCO and bias terms together.

The estimate runs at tt only, so ss_hot and ff_cold take the tt figure, and the same s serves every ratio and temperature. A parameter set can carry its own entry `dco_noise` (phase_noise_dbc, offset_hz, carrier_hz), which then sizes s for that corner. No committed parameter file has one.

The loop draws one number every half reference period, which is the sum of that half period's errors, because n independent normal errors add to one normal error of n times the variance. The band search and the gain reader count through the same sequence. The TDC keeps its quantisation and its subtracted dither.

| Run | Noise | Seed |
|---|---|---|
| cold start (lock_time_us) | on | 100 N + the start's seed (1 to 4) |
| temperature ramp (fine_headroom_pct) | on | 11 + N |
| bandwidth fit by modulation tones | off | 1 to 98, the tone's cycles a record, with `--bandwidth-noise` |
| `model.loop.phase_response` (loop bench) | off unless a `PhaseNoise` is passed | the caller's |

The bandwidth fit runs without noise, because the noise spoils it. The DCO noise in the loop's error is of the order of the 4-step modulation tone (about 95 ps rms against 160 ps), so over a 1024-cycle record each tone's Fourier sum carries an error of a few percent, and the seeds are shared by tone across the twelve cases. At tt (`python -m model.figures tests/cases/model_tt.json --temperature 25 --bandwidth-noise`, parameter file before the measured pump offset) the fitted bandwidths moved by −7.6% to +6.2% case by case, and their spread over the twelve cases shrank from 2.39 to 2.96 MHz to 2.54 to 2.74 MHz, although the loop gains were the same. The bandwidth rows judge the loop's small-signal response, which the noise does not change. `--quiet` runs the ramp and the cold starts without noise as well, and then repeats the figures from before the noise was added bit for bit.

## Parameters

The `model` bench measures the blocks through the corner's header and netlist with the temperature set in its own decks after the header, and checks the temperature in each ngspice log. It writes `model_parameters.json` into its run folder. `python -m model.generate` runs the bench at the three corners side by side and copies the files to `tests/cases/model_<corner>.json`, whose first key says how they were made.

| Key | Content | Measured by |
|---|---|---|
| bands | every band at codes 0, 512 and 1023 at −40 and 125 °C, read at code 512 and, for the bands of measured_bands, at codes 0 and 1023 too | three transients a temperature end that step band and code through the oscillator fixture (see Bands) |
| measured_bands | bands read at every code at both ends: the bands nearest 875, 1000 and 1125 MHz at either end, their neighbours, and bands 0 and 31 | the bench, from the mid-code readings of both ends |
| curves | codes 0, 171, 341, 512, 683, 853 and 1023 of the bands whose code 512 lies nearest 875, 1000 and 1125 MHz at either end | codes 171, 341, 683 and 853 in one transient a temperature end, the others from the band scan |
| tdc | step, zero-code skew and the shifts of dither codes 1 to 3 in steps | `hunker_tick.tdc.measure_transfer` (8 skews) and `measure_dither` at each end |
| replica | stage delay, fixed delay at tap 0, and the TDC line's stage | the lines bench at each end |
| line_mismatch | replica stage over TDC line stage less 1, the larger of the two ends | lines bench |
| characterizer.offset_counts | pump offset c in counts, one figure for both ends, read at the corner's own temperature (characterizer.offset_temperature); a file from `python -m model.generate --pump-only` holds one a temperature end | a short reading of the characterizer (`model/pump.py`) |
| dco_noise | optional: free-running phase noise of the DCO at one offset | not measured by the bench; without it the jitter estimate's tt figure is used (see Noise) |
| cpu_s | CPU time of each measurement | the bench |

The scans use the loop bench's options (trap, KLU, reltol 2e-3, largest step 30 ps), so the model's DCO is the one that the transistor loop runs. A frequency is taken over two whole periods in the band scans and four in the curves, after 14 ns (10 ns in the curves) for a code change to settle and 1.5 expected periods for a band change. Single periods of these runs alternate by up to 8 ps, and an even count of periods cancels that. Two readings of the same point in different windows of a development run at tt differed by up to 0.64%, which is why the curves are fitted.

### Bands

The band search probes every band at code 512 and nothing else, and the loop runs on the band where the search ends, which is the band nearest the target or its neighbour across it. Each temperature end therefore takes three transients. A prescan reads bands 0 and 31 at code 512 in windows long enough for the slowest corner. The other bands follow at code 512 in Gray order, in windows sized from a period linear in the band between the two. The two ends then agree on the bands nearest 875, 1000 and 1125 MHz at either end, add their neighbours and bands 0 and 31 (measured_bands), and each end reads those at codes 1023 and 0. Codes 0 and 1023 of the other bands are filled in from the ratio to code 512 of the bands read at every code, interpolated in the band, so that the table keeps its shape for the logic bench. The model does not use them (see Start-up).

A band law in place of the far bands' mid-code readings was built and dropped, because it cannot be checked to 0.1% of f against readings made with these options. The law (1/f = c0 + the five band bits with their own weights + the band's square and cube, at code 512) was fitted to the end bands, the bands near the targets and guide bands 4 and 28, with the mid-code readings taken over eight periods after three and the checks at bands 8 and 24 over twelve. In the model bench at tt on commit 4845657 it was within 0.036% at 125 °C but off by +0.129% at band 8 at −40 °C, so that run failed. The readings themselves scatter too much for such a check: at −40 °C at tt (schematic, exploratory runs outside CI) single periods at a fixed band and code scatter by ±0.5%, and readings of 8 to 14 periods of the same point differ by 0.05% rms and up to 0.2% from window to window. With reltol 1e-4 single periods agree within 0.01% and two periods after 1.5 are within 0.03%, but each nanosecond costs 3.2 times the CPU, and the frequencies of bands 10 to 15 come out 0.3% to 0.6% higher than with 2e-3, so the model's DCO would no longer be the loop's. Readings precise enough for the law would cost more than a two-period reading of every band, which also leaves no law error in any probe.

`make band-scan CORNER=tt` runs `signoff sim benches/model_runs.toml band_scan`, which reads the bands as the model bench does and then every band at code 512 over twelve periods after three. It fits the law to the long readings of the end bands, measured_bands and every guide band (4, 8 ... 28) less the two guide bands nearest the bands near the targets, which check it, and prints the law's largest error over the bands that it would fill, its largest error at the checks, and the largest difference between the bench's two-period readings and the long ones.

The band scan at the three corners (commits 88a054c and 5f80d09, whose measurement code is that of b7183b7, schematic, one corner at a time beside other benches) gave:

| Corner | Checks | Law's largest error where it would stand in for a band | Law's largest error at its checks | Bench's two-period readings against the long ones, largest | CPU (s) |
|---|---|---|---|---|---|
| tt | 8, 24 | −0.26% (band 3, −40 °C) | −0.07% (band 24, −40 °C) | +0.90% (band 0, −40 °C) | 436 |
| ss_hot | 16, 20 | +0.36% (band 17, 125 °C) | +0.39% (band 16, 125 °C) | −0.67% (band 5, −40 °C) | 437 |
| ff_cold | 12, 16 | −0.33% (band 10, −40 °C) | −0.13% (band 12, −40 °C) | +0.52% (band 0, −40 °C) | 544 |

Even against the long readings the law misses 0.1% at every corner. At ss_hot, where the bands near the targets are 4 to 13, it runs 0.17% to 0.39% high over bands 16 to 23, between them and guide band 24, at both ends. The bench's own two-period readings differ from the long ones by up to 0.9%, the most in the first window of a transient (band 0 at −40 °C, read first in the prescan at tt and ff_cold), where the ring is still settling from its start. A longer settling time for the first window of each transient would remove that part, at about 16 ns of transient a window.

### Pump offset

The pump offset is read from eight frames of the characterizer itself, at tap 0, with bias_ref, the reference through a kit clock buffer behind 50 Ω, its inputs through kit buffers moved 0.5 ns after a rising edge, and the 80 ps time-step comb of the characterizer bench. The deck includes the characterizer bench's fixture (benches/characterizer_fixture.spice), so both read the same circuit around the characterizer. Its comb is laid before the run over every window of every frame, because the frames that it reads are known ahead, where the characterizer bench lays its comb frame by frame and leaves out the S1 edge of a frame that selects S0. C_int starts at vref, int_reset is released after three frames, and omissions are requested for frames 2 and 5. A tap-0 frame adds less than a quarter of a count at every corner, so frames 1 to 7 always run S1, omitted, S1, S0, omitted, S1 and S0. C_int is read 2 ns before each CK edge, so each frame's step holds one decision's kickback, both pump pulses and the falling CK edge. Frame 0 has no decision ahead of it and is left out.

With the mean steps ΔV0, ΔV1 and ΔVω of the S0, S1 and omitted frames, one count is u = ΔV0 − ΔV1, and

c = ΔVω / u − 1

Frames with these charges give readings y = ΔV0/u + ω (ΔVω − ΔV0)/u, so this c is the calibration's a + b − 1 of the characterizer guide (Calibration), without the delay Δ0. The reduction refuses a table that lacks a kind of frame, a count of the wrong sign, or an offset beyond ±0.2 counts. The bench reads c once, at the corner's own temperature, and the model takes that figure at both ends. c enters the step ratio only through the 8192-frame quantisation of the tap-32 and tap-0 readings, whose difference cancels it. The model on the committed parameter files gave the same figures to all six digits with one figure in place of the two ends' (−1.15% at 25 °C for tt, the 125 °C figure at ss_hot and the −40 °C figure at ff_cold), except tracking_bw_high_mhz at tt (3.0157 against 3.0118 MHz), tracking_bw_low_mhz at ss_hot (2.1417 against 2.1419 MHz) and the loop gains with them, all within the 0.3% scatter of the bandwidth fit. The run stops 2 ns after the eighth CK edge after the release, whose decision closes frame 7, the last one read, and the time-step comb ends with it. In the model bench at tt this took 9655 and 9572 time points at −40 and 125 °C, against 10786 and 10672 for a run that went on for one more frame, and gave the same offsets to every digit. Each end costs one transient of about 6 minutes of CPU on the loaded machine (371 and 341 s at tt, against 420 and 379 s for the longer run).

With the fixture shared, `signoff sim benches/model_runs.toml model_pump --corner tt` read −0.751% and −1.6545% of a count at −40 and 125 °C, against −0.751% and −1.6551% in the model bench of the CI run on commit 3205fe9, whose deck held the same elements in another order. The bench runs the reading inside its block measurements. `signoff sim benches/model_runs.toml model_pump --corner CORNER` runs it alone, and `python -m model.generate --pump-only` replaces only characterizer.offset_counts in the parameter files with its result and says so in their first key. The note on deck measurements that run twice explains why the transient is started from the control section.

### TDC transfer

The TDC step and zero-code skew come from eight skews, one a 6 ns cycle, and the dither shifts from six reference edges 3 ns apart, both with the time step held at 10 ps over the whole transient. The bench ends the transfer run 0.5 ns after the reference's falling edge that reads the last word, and the dither run 2 ns after the last rising reference edge, whose sampling edge lags it by at most 1.2 ns at every corner and end. The loop bench runs both to the end of the last cycle. Every time point before the end is as it was: a transfer run at tt at −40 °C and a dither run at ss_hot at 125 °C, each run once to the end and once cut, gave the same value at every point. The runs are 2.5 ns and 1 ns shorter at each end.

The step itself cannot be coarsened. With eight skews one code moves the step by about 2% and the zero-code skew by about 5 ps, and every coarser step that was tried flipped, at one corner or another, a code that lay a few picoseconds from the edge of its bin (see the failure note on a coarser time step in the TDC transfer).

## Figures

| Figure | How the model gets it |
|---|---|
| tracking_bw_low_mhz, tracking_bw_high_mhz | For N = 14, 16 and 18, the band search and gain reading at one end and the loop running at either end (four pairs), with the characterizer's reading at the running end. Each search starts from 64 divider phases, 0 to 7.875 DCO cycles in steps of 1/8, and the phases whose linear loop gives the least and the greatest bandwidth are fitted. The loop runs with a sinusoidal reference phase of 4 TDC steps at 17 tones from 0.06 to 6 MHz, 1024 cycles each after 256 to settle, and the -3 dB point of the measured response is found by `model.bandwidth.fit_bandwidth`. The least and the greatest over the twelve cases at their extreme phases |
| provisional_bw_low_mhz, provisional_bw_high_mhz | The same with NORM_TYP (2621) in place of the reading, which is the window after a cold start until the first reading lands |
| fallback_pm_deg | Phase margin of L(z) with NORM_TYP and α from the measured step and local gain, least over the twelve cases and all 64 start phases |
| fine_headroom_pct | Band search and gain reading at −40 °C, lock, then a ramp to 125 °C and back over 16384 cycles each way with the band frozen and the DCO's phase noise on, least distance of the fine code from 0 or 1023 over the ramp in % of 1023, least over N = 14, 16 and 18 |
| lock_time_us | Cold start at the corner's temperature from reset to LOCKED, with NORM_TYP and the DCO's phase noise, longest over N = 14, 16 and 18 and four seeds. A start that is not LOCKED within 4096 cycles of tracking counts with its windows and the 4096 cycles, so the figure is then a lower bound |
| lock_misses | Starts of lock_time_us that were not LOCKED within 4096 cycles of tracking |
| loop_gain_low, loop_gain_high | α over the twelve tracking cases at their extreme phases, which are also the extremes of α over all phases |
| jitter_rms_ps (tt) | The jitter estimate (see the jitter guide), given the band, lock code, TDC step and L(z) at the corner's temperature |
| cpu_s, measurement_cpu_s | CPU seconds of the whole bench with its ngspice runs, and of the block measurements alone |
| cpu_bands_s, cpu_curves_s, cpu_tdc_s, cpu_lines_s, cpu_pump_s | ngspice's own CPU seconds of each part's runs, both temperature ends together |
| cpu_model_s, cpu_jitter_isf_s, cpu_jitter_noise_s, cpu_jitter_estimate_s | CPU seconds of the loop model in Python, and at tt of the kick transient, the noise deck and the estimate's own Python |

You can rerun the figures from a parameter file without the block measurements, for example `python -m model.figures tests/cases/model_tt.json --temperature 25`.

`model.loop.phase_response` runs the model from given presets (band, preset code, step ratio, inverse gain) and a start phase error, and returns the phase error at each reference edge, positive when the divided edge is early. The loop bench compares it with the transistor loop from the same preset.

## Results

The committed parameter files come from the model bench of commit b7183b7 at each corner (`signoff sim signoff/hunker_tick.toml model --corner CORNER`, schematic), run side by side with the bench of commit 9ea58eb, the one before the bands near the targets and the single pump offset, one corner at a time on a host of 8 cores that carried other benches beside them (load 8 to 13). The figures below are what both benches printed, and `python -m model.figures tests/cases/model_<corner>.json` repeats the new ones to all six digits.

| Figure | tt, 9ea58eb | tt, b7183b7 | ss_hot, 9ea58eb | ss_hot, b7183b7 | ff_cold, 9ea58eb | ff_cold, b7183b7 |
|---|---|---|---|---|---|---|
| tracking_bw_low_mhz (row: at least 2.0) | 2.367 | 2.356 | 2.164 | 2.143 | 2.152 | 2.171 |
| tracking_bw_high_mhz (row: at most 4.0) | 2.972 | 3.022 | 3.361 | 3.483 | 3.103 | 3.112 |
| provisional_bw_low_mhz, NORM_TYP | 2.345 | 2.357 | 1.692 | 1.686 | 2.691 | 2.702 |
| provisional_bw_high_mhz, NORM_TYP | 2.684 | 2.731 | 2.352 | 2.421 | 3.490 | 3.511 |
| loop_gain_low | 0.907 | 0.906 | 0.832 | 0.825 | 0.829 | 0.835 |
| loop_gain_high | 1.100 | 1.112 | 1.217 | 1.247 | 1.139 | 1.142 |
| fallback_pm_deg (row: at least 40) | 51.51 | 51.52 | 49.07 | 49.00 | 51.66 | 51.65 |
| fine_headroom_pct (row: at least 15) | 39.20 | 39.10 | 37.34 | 37.34 | 32.94 | 33.04 |
| lock_time_us (stretch row: at most 15), lock_misses of 12 | at least 80.91, 3 | at least 80.91, 2 | 45.36, 0 | 52.22, 0 | at least 80.91, 9 | at least 80.91, 7 |
| jitter_rms_ps (estimate, row: at most 14) | 90.19 | 89.99 | | | | |
| bands with full curves | 11, 15, 16, 19, 21 | the same | 5, 8, 11, 12 | the same | 20, 22, 25, 28, 31 | the same |
| cpu_s | 1149 | 891 | 1081 | 727 | 1216 | 927 |

Both benches choose the same bands at every corner, and the figures move with the readings themselves. The bands are now read in other transients than before, so each point is read in another window, and two-period readings of one point differ by up to 1% from window to window (at ss_hot at −40 °C, code 1023 of band 8 by +0.96% and code 512 of band 5 by −0.77%). That bends the cubic of a band with a full curve and moves its local gain at the lock code. At ss_hot the greatest tracking bandwidth, N = 14 read at −40 °C and running at 125 °C, went from a loop gain of 1.217 to 1.247 and from 3.361 to 3.483 MHz, and the provisional window moved alike. The single pump offset moved only the step ratio's last bits, at tt at 125 °C from 2848 to 2844 and at ss_hot at −40 °C from 3356 to 3352 (see Pump offset). The lock time at ss_hot depends on where each noisy start's search ends and on the noise draws of its windows. The jitter estimate ran its kick transient at the same band and code (15 and 511), and its loop locked at code 507 against 508, which moved the jitter by −0.2%. Every row keeps the margin it had. The logic bench, which drives the RTL against these files, passed its 42 cases on them (`signoff sim signoff/hunker_tick.toml logic`, commit 99b5df7).

### CPU

The CPU of the runs above by part, from the ngspice logs of each run (ngspice's own CPU of each part's runs, both temperature ends together) and the bench's cpu_s. "Python and the rest" is cpu_s less the ngspice runs, mostly the loop model.

| Part, CPU s | tt, 9ea58eb | tt, b7183b7 | ss_hot, 9ea58eb | ss_hot, b7183b7 | ff_cold, 9ea58eb | ff_cold, b7183b7 |
|---|---|---|---|---|---|---|
| bands (prescan, band scans) | 263 | 175 | 332 | 197 | 409 | 287 |
| curves | 97 | 87 | 88 | 81 | 118 | 122 |
| TDC transfer and dither | 213 | 208 | 224 | 223 | 230 | 227 |
| lines deck | 95 | 95 | 58 | 57 | 84 | 83 |
| pump offset | 275 | 156 | 323 | 156 | 322 | 194 |
| kick transient (ISF) | 132 | 130 | | | | |
| noise deck | 20 | 23 | | | | |
| Python and the rest | 54 | 15 | 56 | 14 | 53 | 13 |
| cpu_s | 1149 | 891 | 1081 | 727 | 1216 | 927 |
| ratio | | 0.78 | | 0.67 | | 0.76 |

Summed over the three corners the bench took 2545 s against 3446 s, 0.74 of commit 9ea58eb. The band readings fell to 0.67 of theirs (fewer points at codes 0 and 1023), the pump offset to about a half (one reading a corner), and the loop model to a quarter (`Dco.frequency` and `Tdc.code` clip a scalar code without numpy, and the decode takes a clean thermometer's count of ones at once, with the same figures to all six digits). The TDC, lines, curves and jitter decks did not change, and they now take 0.6 to 0.7 of the bench.

Commit 2a09290 ends the TDC transfer and dither runs after the last edge that they read (see TDC transfer). It was run side by side with the bench of commit 9ea58eb, one corner at a time, on the same host of 8 cores with a load of about 2 to 13 from other benches (`signoff sim signoff/hunker_tick.toml model --corner CORNER`, schematic). At every corner its parameter file held exactly the numbers of the committed file from b7183b7, and it printed the figures of the b7183b7 column of Results to all six digits.

| Part, CPU s | tt, 9ea58eb | tt, 2a09290 | ss_hot, 9ea58eb | ss_hot, 2a09290 | ff_cold, 9ea58eb | ff_cold, 2a09290 |
|---|---|---|---|---|---|---|
| bands (prescan, band scans) | 259 | 170 | 372 | 191 | 393 | 260 |
| curves | 87 | 80 | 88 | 98 | 115 | 111 |
| TDC transfer and dither | 203 | 203 | 246 | 239 | 224 | 211 |
| lines deck | 85 | 87 | 63 | 58 | 72 | 71 |
| pump offset | 282 | 151 | 305 | 174 | 279 | 168 |
| kick transient (ISF) | 127 | 135 | | | | |
| noise deck | 22 | 25 | | | | |
| Python and the rest | 57 | 17 | 60 | 12 | 53 | 15 |
| cpu_s | 1121 | 869 | 1134 | 772 | 1135 | 835 |
| ratio | | 0.77 | | 0.68 | | 0.74 |

The shorter runs take 4% of the transfer's time points and 5% of the dither run's, about 10 s a corner, which is less than the scatter that the load puts on the TDC part: single TDC runs of the two benches differed by up to 47% in either direction (the dither run at ss_hot, 40 s against 27 s at −40 °C and 28 s against 41 s at 125 °C). Summed over the three corners the bench took 2476 s against 3390 s, 0.73 of commit 9ea58eb. The 10 ps time step that limits the TDC decks cannot be coarsened (see TDC transfer), so the TDC part stays at about 200 to 240 s a corner.

### Earlier results

Model figures on parameters that the `model` bench measured on the schematic blocks (`python -m model.generate`, parameter files in `tests/cases/` before commit b7183b7). At tt they come from `python -m model.figures tests/cases/model_tt.json --temperature 25`; that bench run wrote its parameters and then ran past its 75-minute limit inside the jitter estimate, so no jitter figure comes from it. At ff_cold they come from the bench run itself (2602 s of wall time, beside three other benches). At ss_hot the bench wrote its parameters and then stopped in the provisional-window bandwidth: the response at its lowest tone, 244 kHz, read 1.11 where the bandwidth fit expects a start within 10% of +1, because the closed loop already peaks there at a loop gain of 0.66. The tones now start at 61 kHz, and the ss_hot figures come from `python -m model.figures` on that run's parameter file at 125 °C.

Since then the model carries the DCO's seeded phase noise in the cold start and the temperature ramp, and the parameter files carry the pump offset that the model bench measures at each temperature end in place of the typed one (see Noise and Pump offset). The table gives both sets, all of them model figures on schematic parameters from `tests/cases/model_<corner>.json`, run with `python -m model.figures tests/cases/model_<corner>.json --temperature T` at 25 °C (tt), 125 °C (ss_hot) and −40 °C (ff_cold). "Before" is the model and the parameter files of commit 5349833, whose figures the runs above gave. "After" is the model with the noise on and the files with the measured offsets.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| tracking_bw_low_mhz (row: at least 2.0) | 2.39 | 2.39 | 2.18 | 2.19 | 2.17 | 2.17 |
| tracking_bw_high_mhz (row: at most 4.0) | 2.96 | 2.96 | 3.48 | 3.48 | 3.09 | 3.09 |
| provisional_bw_low_mhz, NORM_TYP | 2.35 | 2.35 | 1.71 | 1.71 | 2.72 | 2.72 |
| provisional_bw_high_mhz, NORM_TYP | 2.68 | 2.68 | 2.43 | 2.43 | 3.49 | 3.49 |
| loop_gain_low, tracking | 0.915 | 0.914 | 0.842 | 0.843 | 0.837 | 0.837 |
| loop_gain_high, tracking | 1.097 | 1.097 | 1.249 | 1.249 | 1.137 | 1.137 |
| fallback_pm_deg (row: at least 40) | 51.5 | 51.5 | 49.2 | 49.2 | 51.7 | 51.7 |
| fine_headroom_pct (row: at least 15) | 39.6 | 39.0 | 37.9 | 37.3 | 33.4 | 33.0 |
| lock_time_us (stretch row: at most 15) | 16.74 | ≥ 79.66 | 16.86 | 38.75 | 16.61 | ≥ 79.66 |
| lock_misses, of 12 starts | 0 | 2 | 0 | 0 | 0 | 12 |

The tracking bandwidth stays within 2.0 to 4.0 MHz in every case at all three corners. The largest departures come from the gain reading at one temperature end and the loop running at the other, where the lock code has moved along the bowed curve (at ss_hot, N = 14 read at −40 °C and running at 125 °C gives a loop gain of 1.249 and 3.48 MHz, and read at 125 °C and running at −40 °C gives 0.842 and 2.18 MHz). With the normalisation frozen at NORM_TYP, the ss_hot loop runs at 0.66 to 0.93 of its gain, and its bandwidth falls to 1.71 MHz, which no row judges but which shows why the reading matters. The lock time misses the 15 µs stretch row at every corner, also without noise: the windows alone take 883 cycles (14.1 µs) before the loop closes, and the pull-in from an arbitrary divided phase and the 32 cycles of lock detection take about 150 to 170 more.

The measured offsets move only the step ratio's last bits, because c leaves the difference of the tap-32 and tap-0 readings: the reading at −40 °C went from 2616 to 2612 at tt and from 3352 to 3356 at ss_hot, which moved the least tracking bandwidth by 0.003 MHz at tt and 0.008 MHz at ss_hot. The fine-code headroom falls by 0.4 to 0.6 points with the noise and the new reading, and keeps its margin. It breaks the lock detection at tt and ff_cold: a start that is not LOCKED within 4096 cycles of tracking counts as 79.66 µs, so the lock time there is a lower bound. The lock detector asks for 32 cycles in a row within two TDC steps, and the DCO's noise leaves the loop with about 99 ps rms of error at tt, against steps of 41 ps at tt and 33 ps at ff_cold at −40 °C (note on the lock detector under the DCO's noise). `python -m model.figures ... --quiet` on the parameter files of commit 5349833 repeats every "before" figure bit for bit, which was run at tt.

The pump offsets, from `signoff sim benches/model_runs.toml model_pump --corner CORNER` (schematic), against the calibration offset of the characterizer bench (characterizer guide, Results), whose 16-frame figures were typed into the files before:

| Corner | c at −40 °C (%) | c at 125 °C (%) | c at the bench's temperature (%) | Characterizer bench, 16 and 8 frames (%) | Tap-0 reading c + Δ0/T_ref, short reading and bench | CPU a temperature end (s) |
|---|---|---|---|---|---|---|
| tt (25 °C) | −0.75 | −1.66 | −1.15 (own run at 25 °C), −1.11 between the ends | −1.24, −1.22 | 0.0890, 0.0890 | 327, 339 |
| ss_hot (125 °C) | +0.01 | −0.70 | −0.70 | −1.01, −0.79 | 0.1278, 0.1280 | 316, 335 |
| ff_cold (−40 °C) | −1.67 | −2.15 | −1.67 | −1.60, −1.62 | 0.0609, 0.0605 | 465, 351 |

The run at 25 °C took the header and netlist of the model_pump run at tt and ran `model.measure.pump_offset` at 25 °C (359 s of CPU). The short reading and the bench agree on the tap-0 reading within 0.0004 counts at every corner, so they agree on what a reading holds. They differ in how they split it between c and the delay Δ0, by 0.09 points at tt, 0.31 points at ss_hot and 0.07 points at ff_cold against the 16-frame figures. The bench takes its split from the slope between two calibration readings a few omissions apart, so the end residues of those short readings reach c enlarged, and its own figure at ss_hot moved by 0.22 points between 16 and 8 frames. The short reading takes it from the charge of two omitted frames, which lies within a few hundredths of a millivolt from frame to frame. Both methods see frames whose charge depends a little on the level of C_int, and they visit different levels. The difference at ss_hot was not traced further.

The closed loop peaks. In the linear model with the product's gains (0.135 and 0.008, 1.5-cycle delay), evaluated with `bandwidth.closed_loop(bandwidth.open_loop(alpha, 0.135, 0.008), f)` from `model/bandwidth.py` on 5000 frequencies from 10 kHz to 5 MHz, the response to reference phase peaks at 1.34 (2.6 dB) near 0.87 MHz at a loop gain of 1, at 1.30 (2.3 dB) near 1.0 MHz at a gain of 1.25, and at 1.45 (3.2 dB) near 0.7 MHz at the lowest gain of the provisional window, 0.66. No row of the specification judges the peaking, but it raises the reference and TDC noise that the loop passes in that band, and the jitter estimate includes it through the same transfer.

The measurement costs far more than the 15 minutes of one core that the plan gives the bench: 2544 s at tt, 2153 s at ss_hot and 2508 s at ff_cold, each shared between the two band scans (970 to 1012 s), the curves (210 to 308 s) and the TDC transfer, dither and lines runs (971 to 1277 s). These runs shared a loaded machine, which lengthens the CPU time of a run, but the oscillator fixture alone costs about 0.8 s of one core for each nanosecond of transient, and the 8-skew TDC transfer about 5 minutes a temperature end. Halving it needs fewer readings, for example the TDC step from the lines bench in place of the transfer, or one band scan shared with the dco bench. Since then the TDC's decks are solved with KLU, and the bench runs the measurements of the two temperature ends side by side, four ngspice runs at a time: each end's band scan with its own prescan, and each end's TDC transfer, dither and lines runs, then the two ends' curves. A run at tt (`signoff sim benches/model_runs.toml model --corner tt`, on a machine carrying six to ten other runs) took 1890 s of CPU for these measurements (band scans with their prescans 889 s, curves 220 s, TDC and lines 781 s) in 11.5 minutes of wall time. That run was stopped after the measurements, so it gave no figures. The pump offset adds 316 s to 465 s a temperature end, and the jitter estimate at tt about 20 minutes of one core.

The measured parameters, from the same runs:

| Parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| TDC step at −40 and 125 °C (ps) | 39.73, 43.64 | 50.42, 54.05 | 33.06, 35.71 |
| zero-code skew at −40 and 125 °C (ps) | 17.1, 30.2 | 8.2, 27.5 | 20.2, 25.3 |
| dither codes 1, 2, 3 at −40 °C (steps) | 0.24, 0.52, 0.76 | 0.24, 0.50, 0.74 | 0.24, 0.50, 0.74 |
| replica stage at −40 and 125 °C (ps) | 39.88, 43.44 | 51.19, 53.88 | 32.75, 36.45 |
| line_mismatch (%) | -0.09 | -0.09 | -0.09 |
| bands with full curves | 11, 15, 19, 21 | 5, 8, 11, 12 | 20, 22, 25, 28, 31 |
| band 0 code 1023, band 31 code 0 at −40 °C (MHz) | 2058, 516 | 1672, 391 | 2481, 664 |
| measurement CPU time (s) | 2544 | 2153 | 2508 |

The bench now starts the oscillator chain of each temperature end first (prescan, band scan, then the curves of the bands that serve either end), three ngspice runs at a time, and runs the TDC, lines and pump readings of both ends on the third. The two chains wait for each other only to pick the serving bands. Once the curves of both ends are in, the first end's worker runs the jitter estimate's kick transient and noise deck at tt, beside the remaining pump readings and the loop model, and the estimate is shaped by the loop at the end. The pump-offset run stops after the last frame that it reads (see Pump offset), and the noise deck sweeps from 10 kHz instead of 1 kHz. Two runs at tt (`signoff sim benches/model_runs.toml model --corner tt`) one after the other on the netlists of commit c3083a5, on a machine with a load of 6 to 11, gave the figures below. The later run also solved its lines decks with KLU, which the lines bench now does itself (and ends its transient once tap 32 is read). No measured parameter moved by more than 1e-6 of its value, and every figure that the bench prints was the same to all six digits. Both runs printed tracking bandwidths of 2.378 to 2.948 MHz, a fallback margin of 51.51°, a fine-code headroom of 39.20%, a lock time of at least 79.66 µs (2 of 12 starts missed) and 90.48 ps of random jitter (estimate, 10 kHz to 31.25 MHz), all from the schematic. They differ a little from the Results above, which come from the committed parameter file, because the committed band table at 125 °C was scanned with windows sized in an older way: the band table there differs by −0.4% to +0.7% (within the scatter of a reading), band 16 joins the bands with full curves, and the jitter estimate runs at code 511 of band 15.

| Part, CPU at tt | Before (s) | After (s) |
|---|---|---|
| prescans and band scans, both ends | 1004 | 968 |
| curves, both ends | 289 | 303 |
| TDC transfer and dither, both ends | 572 | 547 |
| lines deck, both ends | 266 | 134 |
| pump offset, both ends | 799 | 712 |
| jitter estimate, kick transient and noise deck | 484 | 461 |
| loop model (Python) | 64 | 50 |
| bench in all (cpu_s) | 3482 | 3178 |
| wall time | 2205 | 1633 |

The decks that did not change scatter by about 5% between the two runs with the machine's load. The bench still takes about 53 minutes of CPU at tt against the plan's 15. What is left is the cost of the readings themselves: the oscillator fixture at about 0.8 s of one core a nanosecond (1270 s for the scans and curves), the TDC decks, whose 10 ps time step is their own limit over the whole transient (94% of the transfer's steps, 4 s of CPU a nanosecond), the pump-offset transient, and the jitter estimate's 130 ns kick transient at 5 ps steps.

A third run at tt on commit a3ef89d, whose lines bench is solved with KLU from the sense flops' latch states and ends after tap 32, printed the same figures to all six digits (no parameter moved by more than 1e-5 of its value) in 3004 s of CPU and 1070 s of wall time, on a machine with a load of 5 to 8. Its lines deck at −40 °C took 129 s of CPU against 52 s at 125 °C, because the direct method did not converge there and the operating point went on to source stepping (2232 iterations in all, against 1883 for the deck solved with KLU alone).

Runs at ss_hot and ff_cold on the netlists and model code of commit 1c68d90 (`signoff sim benches/model_runs.toml model --corner CORNER`, schematic), the two side by side on a machine with a load of about 5, gave the figures below. They agree with the figures of the committed parameter files above to within 0.07 MHz of bandwidth, 0.04° of margin and 0.1 point of headroom, and the lock time at ss_hot, which depends on where each start's band search ends, came out 35.15 µs against 38.75 µs.

| Figure | ss_hot | ff_cold |
|---|---|---|
| tracking_bw_low_mhz and tracking_bw_high_mhz | 2.189, 3.411 | 2.208, 3.101 |
| provisional_bw_low_mhz and provisional_bw_high_mhz, NORM_TYP | 1.709, 2.380 | 2.745, 3.490 |
| fallback_pm_deg | 49.20 | 51.66 |
| fine_headroom_pct | 37.34 | 32.94 |
| lock_time_us, lock_misses of 12 | 35.15, 0 | at least 79.66, 12 |
| measurement CPU, bench CPU (s) | 2392, 2444 | 2644, 2700 |
| wall time (s) | 976 | 1215 |

The CI run on commit 6427a49, whose start-up counts an end band once more at its end code when the band misses the target at mid-code, gave the same figures at ss_hot and at ff_cold apart from two. At ff_cold with N = 14 the search ends on band 31 above the target, and the extra 133 cycles move the divider's phase at the two gain windows. The inverse gain read at 125 °C came out 121.5 codes against 124.5, within the two-count quantisation of the gain windows at N = 14, and the least tracking bandwidth 2.146 MHz against 2.208 MHz (loop gain 0.826 against 0.847, that start running at −40 °C). Ten of the twelve noisy cold starts missed LOCKED within the limit, against twelve.

### Start phase of the gain windows

Until commit e1468be the model's gain reader took plain counts. At these corners a 192-cycle window puts 43 to 82 counts between the two codes, so one count moves the inverse gain by 1.2% to 2.3%, and the reading moves by one or two counts with the divider's phase when the search starts (by up to 4.7% at ss_hot with N = 14). Where the phase also changes the band that the search ends on, as at tt with N = 16 read at 125 °C (band 15 or 16), the inverse gain moves by up to 12%. The bandwidth rows and the fallback margin therefore take the worst over 64 start phases. The modulation fit runs only at the slowest and the fastest phase of each case, because the bandwidth rises with the loop gain over the whole range and the fit departs from the linear loop by under 1%, nearly alike for neighbouring gains. A run that fitted every distinct start of every case (64 to 76 fits a corner) found the same extremes at all three corners. The logic's gain reader takes a weighted count with far less quantisation (logic guide, Sequence), so that spread was the model's own. The next section gives the figures with the weighted count.

The figures below come from the model with the parameters of the CI run on commit 6427a49 (schematic), copied from `build/signoff/hunker_tick/spec/model/CORNER/model_parameters.json` of that run, with `python -m model.figures model_parameters.json --temperature T` at 25 °C (tt), 125 °C (ss_hot) and −40 °C (ff_cold). "One phase" is the model before the sweep, which starts every search at phase 0 and repeats the CI run's figures to all six digits. "64 phases" is the sweep.

| Figure | tt, one phase | tt, 64 phases | ss_hot, one phase | ss_hot, 64 phases | ff_cold, one phase | ff_cold, 64 phases |
|---|---|---|---|---|---|---|
| tracking_bw_low_mhz (row: at least 2.0) | 2.378 | 2.334 | 2.189 | 2.146 | 2.146 | 2.146 |
| tracking_bw_high_mhz (row: at most 4.0) | 2.948 | 3.016 | 3.411 | 3.411 | 3.101 | 3.160 |
| provisional_bw_low_mhz, NORM_TYP | 2.353 | 2.320 | 1.709 | 1.686 | 2.682 | 2.682 |
| provisional_bw_high_mhz, NORM_TYP | 2.700 | 2.728 | 2.380 | 2.380 | 3.490 | 3.572 |
| loop_gain_low, tracking | 0.912 | 0.896 | 0.843 | 0.826 | 0.826 | 0.826 |
| loop_gain_high, tracking | 1.091 | 1.111 | 1.230 | 1.230 | 1.139 | 1.156 |
| fallback_pm_deg (row: at least 40) | 51.51 | 51.46 | 49.20 | 48.99 | 51.66 | 51.59 |
| CPU of `model.figures` (s) | 24.7 | 38.9 | 25.9 | 40.8 | 23.9 | 38.7 |

The CPU times come from the two versions run side by side at each corner on a shared machine. Each least tracking bandwidth comes from N = 14 with the gain read at 125 °C and the loop running at −40 °C, at phase 0.750 at tt, 3.125 at ss_hot and 0 at ff_cold, with inverse gains of 172.6, 196.8 and 121.5 codes. Each greatest comes from N = 14 read at −40 °C and running at 125 °C. The least bandwidth stays above 2.10 MHz at every corner, the level 5% above the row's limit below which the gain windows would have to grow to 384 cycles, so they keep their 192 cycles. A sweep of 16 phases missed the fastest start at ff_cold (3.101 against 3.160 MHz), and sweeps of 256 and 1024 phases gave the same rows as 64 at all three corners.

### Weighted count of the gain reader

Since commit e1468be the model reads the gain from the weighted counts of the logic (see Start-up). The figures below come from the model with the parameters of the CI run on commit 6427a49 (schematic), with `python -m model.figures model_parameters.json --temperature T` at 25 °C (tt), 125 °C (ss_hot) and −40 °C (ff_cold). "Plain" is the model of commit 9b99312, which already has the re-timed filter, and "weighted" is the model of commit e1468be. Each run took one core, three side by side.

| Figure | tt, plain | tt, weighted | ss_hot, plain | ss_hot, weighted | ff_cold, plain | ff_cold, weighted |
|---|---|---|---|---|---|---|
| tracking_bw_low_mhz (row: at least 2.0) | 2.327 | 2.367 | 2.142 | 2.164 | 2.139 | 2.152 |
| start phase of the least | 0.750 | 0.375 | 3.125 | 0.625 | 0 | 5.500 |
| tracking_bw_high_mhz (row: at most 4.0) | 3.015 | 2.972 | 3.410 | 3.361 | 3.162 | 3.103 |
| start phase of the greatest | 1.500 | 4.250 | 0 | 2.875 | 6.625 | 3.250 |
| provisional_bw_low_mhz, NORM_TYP | 2.330 | 2.345 | 1.685 | 1.692 | 2.679 | 2.691 |
| provisional_bw_high_mhz, NORM_TYP | 2.726 | 2.684 | 2.378 | 2.352 | 3.569 | 3.490 |
| loop_gain_low, tracking | 0.896 | 0.907 | 0.826 | 0.832 | 0.826 | 0.829 |
| loop_gain_high, tracking | 1.111 | 1.100 | 1.230 | 1.217 | 1.156 | 1.139 |
| fallback_pm_deg (row: at least 40) | 51.46 | 51.51 | 48.99 | 49.07 | 51.59 | 51.66 |
| fine_headroom_pct | 39.20 | 39.20 | 37.34 | 37.34 | 32.94 | 32.94 |
| lock_time_us, lock_misses of 12 | at least 79.66, 3 | at least 80.91, 3 | 35.15, 0 | 45.36, 0 | at least 79.66, 10 | at least 80.91, 9 |

The CI run on commit 7e4e234, with the logic's timing repairs, gave the weighted columns' figures to the digits shown at all three corners.
| inverse gain at N = 14 over the phases, read at −40 °C (codes) | 172.62 to 178.91 | 176.03 to 177.16 | 218.66 to 228.83 | 224.80 to 226.42 | 142.59 to 146.86 | 143.73 to 144.66 |
| the same, read at 125 °C (codes) | 172.62 to 178.91 | 174.80 to 176.69 | 196.80 to 205.00 | 198.20 to 200.05 | 121.47 to 124.55 | 121.94 to 122.89 |
| CPU of `model.figures` (s) | 45.6 | 47.9 | 46.1 | 47.0 | 51.2 | 48.6 |

Each least tracking bandwidth still comes from N = 14 with the gain read at 125 °C and the loop running at −40 °C, and each greatest from N = 14 read at −40 °C and running at 125 °C. At N = 14 the spread of the inverse gain over the 64 phases falls from 2.5% to 4.7% to 0.6% to 1.1%, and the extremes of both bandwidth rows move inwards by 0.4% to 2.2%. Within one comparison count the weighted reading spreads by only 0.08% to 0.63% at these corners. The rest comes from the comparison count, which moves by one with the phase, and each count moves the predicted code by 13 codes along the bowed curve. The lock times move because the reading takes 78 cycles more and its noise draws fall differently. The windows now take 961 cycles (15.4 µs) from reset before the loop closes, which alone exceeds the 15 µs stretch row. The fine-code headroom did not move.

Neighbouring starts now differ by about 0.05% in loop gain, which is less than the modulation fit's own scatter of up to 0.3% about the linear loop. The fit at the phase of the least or greatest linear bandwidth is therefore no longer always the least or greatest fit. A run that fitted every distinct start of every tracking case (178 to 204 fits a corner, model of commit e1468be on the same parameters) gave extremes of 2.365 and 2.980 MHz at tt, 2.164 and 3.361 MHz at ss_hot and 2.150 and 3.103 MHz at ff_cold, within 0.27% of the rows. The least tracking bandwidth stays above 2.10 MHz at every corner, the level 5% above the row's limit below which the gain windows would have to grow to 384 cycles, so they keep their 192 cycles.

## Tests

`tests/test_model_plant.py`, `tests/test_model_filter.py`, `tests/test_model_bandwidth.py`, `tests/test_model_loop.py`, `tests/test_model_startup.py` and `tests/test_model_measure.py` hold the known-answer tests. They use the round-number parameters of `model/synthetic.py`, so they run without the generated files. `tests/test_model_startup.py` also runs the RTL gain reader in Icarus.

| Test | Known answer |
|---|---|
| bandwidth fit | a first-order loop with its -3 dB point at 2.228 MHz and the PLL at loop gains 0.775, 1 and 1.34 recovered within 2%; a doubled response, a swapped sign and a missing, short, unordered, non-finite or text response are refused |
| phase margin | L = a / (z − 1), whose margin is 90° less half the crossing angle, within 0.05°; the PLL at 0.55, 1 and 1.8 |
| start phases | at N = 14 the phases spread the inverse gain by 0.2% to 2% at both ends, and by under 0.5% at one comparison count; each pair of ends has a least and a greatest row, at the least and the greatest loop gain over the phases; fitting every start of one pair of ends gives the same extremes within 0.5%, the fit's scatter about the linear loop, and the least is no greater than the start at phase 0 within that; the fallback margin is the least over all phases. The limits were one or two plain counts and exact extremes before commit e1468be |
| gain reading | weighted counts of ramps and a wrapping count, the prediction and its clamps, the inverse gain and preset code with the target above and below, no slope, a saturated quotient, a divisor beyond 16 bits and a zero quotient, all worked by hand; the samples sit one cycle after the code acts and one a cycle; a straight band reads its gain within 0.5% in 2 W + 88 cycles; the RTL gain reader (`tests/rtl/gain_reader_kat_tb.sv`) on six recorded count sequences gives the model's inverse gain, preset code, failure flag, code cycles and done cycle on the same samples, and a window shifted by one cycle fails three of them |
| filter | the direct scale, two filter steps with shaping and one without, worked by hand from the typical registers, the code against the integrator with the current error over 500 steps, saturation at both ends, decode with single and double bubbles, the slip rule and the LFSR sequence |
| plant | TDC codes around its zero skew, with dither and at saturation; DCO points, monotonicity and temperature interpolation; characterizer frame timing and omissions |
| parameters | a missing file, broken JSON and twelve garbled entries are refused, among them a pump offset at one end only and a phase noise entry without its offset; measured_bands without an end band, with a band out of range or not a list of integers is refused; the committed files hold one pump offset at the corner's temperature and every band near the targets at every code |
| bands | the bands read at every code hold the nearest band to each target at each end and its neighbours; the table keeps every reading and scales codes 0 and 1023 of the others; both ends read the prescan, every band at mid-code and the chosen bands at codes 1023 and 0, on a synthetic ring; a search that ends next to a band not read at every code is refused; the band scan's law (bits, square and cube) recovers its own coefficients, takes its checks at the guide bands next to the bands near the targets and reads a band 0.2% off as 0.2%, and too few or degenerate bands are refused |
| phase noise | s = 10.233 ps from −69.8 dBc/Hz at 1 MHz; a seed repeats its sequence exactly and another seed does not; the variance of 40000 draws over 1, 8 and 9.125 periods lies within 3% of n s², and the drawn sequence gives L(1 MHz) within 0.3 dB of −69.8 dBc/Hz, so twice or half the size fails; a later edge takes cycles off the divider |
| noise off | the phase response from a 300 ps start (256 cycles) repeats the recorded response within 1e-18 s, and six cold starts and the temperature ramp on the round-number parameters repeat the model before the noise, also with a noise source of zero size. The response was recorded again on commit b06a496 for the re-timed filter, whose rounding moved it by up to 2.65 ps; the cold starts and the ramp did not move. The cold starts were recorded again on commit e1468be, because the gain reading now mirrors the logic's weighted count and its cycles (1051 to 1120 cycles against 973 to 1046); the ramp did not move |
| noise on | a seed repeats the noisy response; the locked error over 8192 cycles lies between 75 and 125 ps rms (94 ps expected); the cold start and the ramp take the noise by default and leave it with noise=False |
| characterizer offset | one offset a temperature end is interpolated between the ends, and the reading's calibration recovers it at each end within 0.002 counts |
| pump offset | synthetic tables of the short reading (linear C_int steps with the frame rules) give back c within 2e-5 counts for four pairs of delay and offset, twice the offset reads twice and a swapped sign reads minus; a table with C_int's sign swapped, a missing or cut table and a table without omissions are refused; the deck requests omissions for frames 2 and 5 |
