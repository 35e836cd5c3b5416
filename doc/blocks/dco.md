# DCO

The oscillator turns the logic's band and fine codes into the 875 MHz to 1.125 GHz clock. It is a three-stage current-starved ring with a 5-bit capacitor bank for bands and a 10-bit current DAC for fine tuning, fed by its own bias reference. Two restore stages bring the ring node to full swing, one for the clock buffer that drives the serializer and one for the divider.

## Design

### Bias reference

`bias_ref` sums two currents into a pair of output diodes. A beta multiplier (K = 4, 61 µm of res_high_po 1.41 µm wide) gives a current that rises with temperature, and a gate-source reference (a weakly inverted NMOS across 115 µm of res_high_po 0.35 µm wide) gives one that falls. Their sum rises about 8% from -40 °C to 125 °C. That slope is chosen for the ring, which at a fixed current slows by 7% to 11% over the same range, so that the DCO holds its frequency at fixed codes. Each core has its own start-up, a weak pull-up against a low-threshold sense device that kicks the core while its resistor carries no current.

The output lines are mirror gates. Every block mirrors from them with the unit devices below, in multiples (`m=`).

| Unit device, at 0.9 V drain | tt, 25 °C | tt, -40 °C | tt, 125 °C | ss_hot | ff_cold |
|---|---|---|---|---|---|
| nfet_01v8 W=4 L=2, gate on ibias_n, sinks | 10.26 µA | 9.96 µA | 10.61 µA | 9.31 µA | 11.65 µA |
| pfet_01v8 W=8 L=2, gate on ibias_p, sources | 9.97 µA | 9.58 µA | 10.42 µA | 9.08 µA | 11.31 µA |

ss_hot is 125 °C and 1.71 V with high resistors, ff_cold -40 °C and 1.89 V with low resistors. At ss and -40 °C a unit gives 8.4 µA (pfet), and at ff, 125 °C and 1.71 V it gives 12.1 µA. The reference itself draws 43 µA at tt. It starts from a supply ramp of 10 ns and of 10 µs at the three corners and at both crossings.

### Core

`dco_core` holds three starved inverters. The starving current is five bias units (50 µA) from ibias_p plus 0 to 36 µA from the fine DAC, summed at `fine_i` into an NMOS diode. The footers copy that diode 26 times, and a PMOS diode fed from the same current sets the headers. The starving devices are long (L = 0.3 µm) and wide so that they stay saturated, and the inverters are strong low-threshold devices (NMOS 24 µm, PMOS 36 µm at L = 0.35 µm). The frequency therefore follows the starving current closely (as its 0.6th to 0.9th power), which keeps the tuning curve straight, and the ring drifts alike over temperature at every corner.

Each ring node carries a binary bank of cap_mim_m3_1 units, 2 µm x 2 µm (about 9 fF), with 1, 2, 4, 8 and 16 units switched to vss by NMOS switches of 1 µm a unit. A band code bit at vdd connects its capacitors, so a higher band code lowers the frequency. Wire estimates (12 fF a ring node and 0.5 fF a unit on the switch side) are in the netlist as `cw_*`.

### Fine DAC

`fine_dac` steers 0 to 36 µA (tt) into `fine_i`. It holds 1023 equal NMOS units (W = 0.42 µm, L = 2 µm, 35 nA each at tt) under cascodes, mirrored from a diode of 256 units fed by one bias unit. The four MSBs are decoded by kit gates into 15 thermometer segments of 64 units, and the six LSBs switch binary cells of 1 to 32 units, so every weight is a count of the same unit. A higher fine code raises the frequency.

Every unit conducts at all times. A pair of NMOS switches (W = 0.84 µm, L = 0.15 µm, the same in every cell) steers a cell's current either into `sum` or into `dump`, two matched low-threshold PMOS diodes, and a 1:1 mirror from `sum` sources the output into `fine_i`. The node between a cell's cascode and its switches therefore stays within a few millivolts of the same level whichever way the cell is steered, and the ring's starving node sees the switch edges only through the mirror. The switch gates swing from vss to `vh`, a rail one threshold below vdd, through weak inverters, and a shorted dummy on `sum` (W = 0.65 µm), driven by the off gate, cancels most of the charge the on gate couples in. Every segment and LSB control passes through two kit cells and an inverter, so the switches of a carry move within a few tens of picoseconds of each other. The DAC has no retiming register, so it adds no delay to the loop beyond its gates.

### Restore and buffer

`dco_restore` is two inverters. The first is small (about 3 fF on the ring node) and ratioed so that the clock's duty cycle stays near 50% at every corner. `clk_buffer` is a chain of four inverters tapering by about 3 a stage into the serializer's clock root (two sky130_fd_sc_hd__clkbuf_16 inputs and 100 fF of wire).

## Ports

| Block | Ports, in order |
|---|---|
| bias_ref | vdd vss ibias_n ibias_p |
| dco_core | vdd vss ibias band4 band3 band2 band1 band0 fine_i out |
| fine_dac | vdd vss ibias fine9 ... fine0 fine_i |
| dco_restore | vdd vss in out |
| clk_buffer | vdd vss in clk_out |

| Port | Block | Function |
|---|---|---|
| ibias_n, ibias_p | bias_ref | mirror gate lines for the unit devices above |
| ibias | dco_core, fine_dac | connect to ibias_p |
| band4..band0 | dco_core | band code, static while the loop runs, driven by kit cells |
| fine9..fine0 | fine_dac | fine code, changed once a reference cycle, driven by kit cells |
| fine_i | dco_core, fine_dac | starving node; connect the DAC output to the core, nothing else |
| out | dco_core | ring node for the restore stages |

## Oscillator fixture

`benches/dco_fixture.spice` holds the oscillator as the loop deck and the `dco` bench use it: the bias reference, the fine DAC, the core, both restores, the clock buffer with the serializer load, and kit buffers (sky130_fd_sc_hd__buf_1) on every code input.

| Port | Function |
|---|---|
| vdd, vss | supply of the oscillator blocks, whose current is the DCO power |
| vdd_aux | supply of the code buffers and the serializer's clkbuf_16 cells |
| band4..band0, fine9..fine0 | code inputs, logic levels into the kit buffers |
| ibias_n, ibias_p | bias lines, for the other blocks that mirror from them |
| clk_out | serializer clock root |
| div_in | restored ring clock for the divider |

Note that `div_in` must be loaded by the divider (its input is about 6 fF), and that the ring starts from the DC operating point only if one ring node has an initial condition (`.ic v(X.xcore.n1)=0`). After the ring starts, its starving gates take 3 ns to 5 ns to reach their running level, during which the period is up to 10% short at ff_cold.

## The dco bench

`signoff sim signoff/hunker_tick.toml dco --corner CORNER` runs `benches/dco.sp`. The bench drives the fixture from voltage sources behind 1 kΩ and loads `div_in` with the divider at ratio 16. For every band it measures the frequency at fine codes 0 and 1023, as the mean of four periods at clk_out after the ring has settled, with 50 time steps a period. It then measures codes 256, 512 and 768 of the band whose range is centred nearest 1.0 GHz and of its two neighbours, interpolates the code for 1.0 GHz, and runs that code for 16 periods (duty and power), and again at -40 °C and 125 °C (drift). The band table goes to `dco_bands.txt` and the tuning points to `dco_curves.txt` in the run folder. `benches/dco_post.py` reads the table and prints the band figures.

| Figure | Meaning |
|---|---|
| f_low_mhz | lowest frequency of any band (row band_low_edge, at most 875) |
| f_high_mhz | highest frequency of any band (row band_high_edge, at least 1125) |
| overlap_min_pct | least overlap of neighbouring bands that reach into 875 to 1125 MHz, as a share of the narrower band's fine range (row band_overlap, at least 10) |
| span | highest over lowest frequency |
| fine_range_min_pct | fine range over the band's centre frequency, least over the bands that reach into 875 to 1125 MHz |
| band_step_max_pct | shift of a band's centre from its neighbour's, as a share of the narrower fine range, greatest over all bands |
| nominal_band, nominal_code | preset codes for 1.0 GHz |
| nominal_mhz | frequency measured at the preset |
| gain_khz_per_code | DCO gain around the preset, from the 256-code step that holds 1.0 GHz |
| duty_pct | duty cycle at clk_out at the preset |
| power_mw | power of vdd at the preset (bias, DAC, core, restores, buffer) |
| drift_pct | frequency at 125 °C less that at -40 °C, at the preset codes, over nominal_mhz |

A `.temp` line after the header moves every run but the two drift runs, which set -40 °C and 125 °C themselves.

## The step bench and the DNL deck

`signoff sim signoff/hunker_tick.toml dac_step --corner CORNER` runs `benches/dev/dac_step.sp` on the oscillator fixture, with the divider at ratio 16 on `div_in`. The bench picks the band whose code 512 lies nearest 1.0 GHz. It then runs each code of the list below statically, and each step between them at 20 ns, with the fine bits driven from sources with 100 ps edges behind 1 kΩ into the fixture's kit buffers, as the logic drives them. Four more steps across 511/512 have the six LSBs or the four MSBs 50 ps late. Every rising edge at clk_out is recorded with 10 ps time steps, and `benches/dev/dac_step_post.py` compares each stepped run with a straight-line step between the two static frequencies. The excess phase is positive when the stepped DCO runs ahead.

| Figure | Meaning |
|---|---|
| f_CODE_mhz | static frequency at the code |
| excess_FROM_TO_ps | excess phase at the last edge within 20 ns of the step |
| peak_FROM_TO_ps | largest excess phase at any edge within those 20 ns |
| worst_excess_ps, worst_peak_ps | largest magnitudes over all steps |

Steps are 442/443, 447/448, 479/480, 510/514, 511/512 and 575/576 in both directions. A job name with `_lsb_late` or `_msb_late` marks a skewed step. Note that the deck prints each edge time as whole picoseconds and a fraction, and that a fraction just below 1 ps is printed as 1.

`signoff sim signoff/hunker_tick.toml dac_dnl --corner CORNER` runs `benches/dev/dac_dnl.sp`, an operating point at each of the 1024 codes with the core as the DAC's load. `benches/dev/dac_dnl_post.py` prints the full scale, the mean LSB, the smallest step, the DNL against the mean step of the 64 codes around it, and the ratio of that local step at 85% of the range to the one at 15%.

## Results

Schematic, one run a corner of each bench, with the current-steering fine DAC. The wire loads are estimates, and the core is not drawn yet. Three runs shared the machine at a time, so the run times are longer than a run alone takes.

### dco bench

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_mhz (row: at most 875) | 529.0 | 422.9 | 665.3 |
| f_high_mhz (row: at least 1125) | 2031.4 | 1618.4 | 2529.3 |
| overlap_min_pct (row: at least 10) | 91.3 | 86.4 | 94.7 |
| span | 3.84 | 3.83 | 3.80 |
| fine_range_min_pct | 38.8 | 31.2 | 47.1 |
| band_step_max_pct | 13.8 | 16.4 | 10.4 |
| nominal_band, nominal_code | 15, 476 | 8, 440 | 25, 483 |
| nominal_mhz | 998.1 | 997.0 | 999.8 |
| gain_khz_per_code | 424 | 349 | 492 |
| duty_pct | 50.1 | 48.6 | 50.7 |
| power_mw | 5.63 | 4.76 | 6.97 |
| drift_pct | 2.0 | 3.3 | 5.3 |
| run time | 636 s | 606 s | 937 s |

The divider on `div_in` takes about half of each run's time. The gain per code at the preset band, from a cubic fit through the five measured codes (0, 256, 512, 768, 1023), is given below against its mean between 20% and 80% of the range, where the logic reads it.

| Gain per code | tt, band 15 | ss_hot, band 8 | ff_cold, band 25 |
|---|---|---|---|
| at 15% of the range | 0.473 MHz | 0.421 MHz | 0.531 MHz |
| mean, 20% to 80% | 0.405 MHz | 0.334 MHz | 0.477 MHz |
| at 85% of the range | 0.354 MHz | 0.280 MHz | 0.428 MHz |
| deviation at 15% and 85% | +17%, -12% | +26%, -16% | +11%, -10% |

The tuning curves and band edges at tt are in `doc/img/dco_tuning_tt.png`, made by `scripts/plot_dco.py` from the tt run folder.

![DCO tuning at tt](../img/dco_tuning_tt.png)

### Step bench

Excess phase in ps. The end figure is taken at the last edge within 20 ns of the step, and the peak is the largest excursion within those 20 ns.

| Step | tt, end | tt, peak | ss_hot, end | ss_hot, peak | ff_cold, end | ff_cold, peak |
|---|---|---|---|---|---|---|
| 442 to 443 | -0.8 | -3.8 | -1.3 | -4.1 | -0.6 | -3.5 |
| 443 to 442 | 0.6 | -2.5 | 0.5 | -3.1 | 0.6 | -2.4 |
| 447 to 448 | -1.3 | -16.1 | -3.2 | -19.6 | 0.8 | -11.9 |
| 448 to 447 | 4.5 | -11.4 | 3.1 | -14.6 | 3.5 | -9.6 |
| 479 to 480 | -3.5 | -17.4 | -5.3 | -20.3 | -2.4 | -15.1 |
| 480 to 479 | 5.3 | -10.3 | 3.6 | -13.4 | 6.1 | -7.6 |
| 510 to 514 | -4.8 | -17.2 | -7.4 | -20.8 | -2.7 | -14.3 |
| 514 to 510 | 7.5 | 7.5 | 6.6 | -9.1 | 7.5 | 7.6 |
| 511 to 512 | -0.9 | -17.8 | -3.4 | -21.9 | 1.5 | -13.9 |
| 512 to 511 | 3.7 | -13.7 | 2.3 | -16.4 | 4.1 | -11.2 |
| 575 to 576 | -2.9 | -20.7 | -5.0 | -24.4 | -0.9 | -16.9 |
| 576 to 575 | 2.0 | -16.9 | 1.1 | -20.0 | 1.3 | -14.9 |
| 511 to 512, LSBs 50 ps late | -2.1 | -17.8 | -4.4 | -22.3 | -0.6 | -14.1 |
| 511 to 512, MSBs 50 ps late | -0.2 | -17.8 | -3.0 | -22.0 | 2.9 | -13.8 |
| 512 to 511, LSBs 50 ps late | 4.5 | -12.9 | 2.8 | -15.9 | 5.4 | -9.9 |
| 512 to 511, MSBs 50 ps late | 2.3 | -14.8 | 1.4 | -17.2 | 1.7 | -12.7 |
| run time | 1152 s | | 1111 s | | 1350 s | |

The excursion peaks about 4 ns after the step, with the DCO lagging, and has mostly decayed by the next reference edge 16 ns after the step (at most 8.2 ps there, at ss_hot). The DAC with PMOS sources and switches that it replaced gained up to 1054 ps at tt and 926 ps at ss_hot in the same bench.

### DNL deck

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| full scale | 35.8 µA | 33.9 µA | 40.2 µA |
| mean LSB | 35.0 nA | 33.2 nA | 39.3 nA |
| smallest step | 0.95 LSB | 0.93 LSB | 0.96 LSB |
| DNL, highest and lowest | +0.21, -0.03 LSB | +0.17, -0.05 LSB | +0.25, -0.03 LSB |
| code of the worst DNL | 0 | 0 | 0 |
| local LSB at 85% over that at 15% | 0.961 | 0.960 | 0.957 |
| run time | 289 s | 263 s | 463 s |

Every step is positive, so the DAC is monotonic. The largest step is the first one, from code 0, where the sum diode starts from no current.

## Open points

- The gain per code falls across the fine range, from +17% to -12% of its mean at tt and from +26% to -16% at ss_hot between 15% and 85% of the range, against the 8% share in the loop-gain budget. The DAC itself is straight within 4% over that span, so the bow comes from the ring, whose frequency follows the starving current as a power below one. Straightening it needs segment weights that rise with the code or a change in the ring's starving arrangement.
- The drift at fixed codes rose with the current-steering DAC, to 5.3% at ff_cold against a budget of 6% (3.0% with the DAC it replaced). The temperature behaviour of the DAC's output mirror has not been separated from the ring's yet.
- Between neighbouring codes the DAC still leaves up to 6.1 ps of excess phase 20 ns after a step (ff_cold) and up to 7.5 ps after a 4-code step, against the 5 ps aimed for.
- No layout exists. An extracted ring was seen elsewhere on this kit at 0.45 to 0.8 of its schematic frequency. Here most of the node capacitance is drawn MIM, and at ss_hot the highest frequency is 1.39 times the 1181 MHz (1125 MHz with 5% to spare) that the band plan needs.
- The crossings (ss at -40 °C, ff at 125 °C and 1.71 V, passives against transistors) were run on the bias reference only, not yet on the `dco` bench.
- Phase noise and jitter are not estimated yet. ngspice devices are silent in a transient, so no figure from this bench is a random jitter.

## Crossings

The dco bench was run outside CI at crossings of the specification's ranges (1.8 V ±5%, -40 °C to 125 °C) that the three sign-off corners leave out. The crossing corners are defined in `benches/crossings/crossings.toml`, which includes the sign-off configuration, adds the corners below and triples every time-out:

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high |
| ff_hot | ff | 1.71 V | 125 °C | low |
| sf | sf | 1.8 V | 25 °C | typical |
| fs | fs | 1.8 V | 25 °C | typical |
| ss_hot_rc_low | ss | 1.71 V | 125 °C | low |
| ff_cold_rc_high | ff | 1.89 V | -40 °C | high |

Each run is `signoff sim benches/crossings/crossings.toml dco --corner CORNER -j 1 --out build/crossings/dco_CORNER`, on the schematic. The commit is the one checked out when the run started.

| Figure | ss_cold (16 of 32 bands) | ff_hot |
|---|---|---|
| f_low_mhz (row: at most 875) | ≤ 612.6, band 15 | 736.0 |
| f_high_mhz (row: at least 1125) | 1699.7 | 2236.1 |
| overlap_min_pct (row: at least 10) | 82.7 | 94.6 |
| span | 2.77 over bands 0 to 15 | 3.04 |
| fine_range_min_pct | 29.3 | 39.4 |
| band_step_max_pct | 23.8 over bands 0 to 15 | 9.3 |
| nominal_band, nominal_code | not reached | 27, 431 |
| nominal_mhz | not reached | 999.2 |
| gain_khz_per_code | not reached | 436 |
| duty_pct | not reached | 48.3 |
| power_mw | not reached | 6.32 |
| drift_pct | not reached | 4.96 |
| commit | d4a8a51 | 792dc20 |
| wall time, machine shared | 30 min, timed out | 35 min |

The ss_cold run had no tripled time-out yet and was stopped by signoff after 30 minutes, with bands 0 to 15 in its band table. Those bands already settle the three rows at ss_cold. Band 0 reaches 1699.7 MHz, and band 15 reaches down to 612.6 MHz, so the lowest band can only go lower. Band 15 ends at 871.7 MHz, below the served range, and the bands above it are slower still, so every band that serves 875 MHz to 1125 MHz (bands 3 to 14) is in the table, and their least overlap is 82.7%. The figures in that column come from the same band-table code that the bench's post script uses, run on the partial table. The preset, gain, duty, power and drift runs come after the band table and were not reached.

At ff_hot the preset for 1.0 GHz sits in band 27 of 32, against band 25 at ff_cold. The gain per code at that band, from a cubic fit through codes 0, 256, 512, 768 and 1023 against its mean slope between 20% and 80% of the range, is 0.509 MHz at 15% of the range, 0.406 MHz on average and 0.322 MHz at 85%, that is +26% and -21%. The bow is thus at least as large as at any of the three sign-off corners, where it is +17% and -12% (tt), +26% and -16% (ss_hot) and +11% and -10% (ff_cold).

The dco bench was not run at sf, fs, ss_hot_rc_low and ff_cold_rc_high, nor run to completion at ss_cold, because one run took 35 minutes of a shared core and the time allowed did not cover them.
