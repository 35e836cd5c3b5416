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

`dco_core` holds three starved inverters. The starving current is five bias units (50 µA) from ibias_p plus 0 to 40 µA from the fine DAC, summed at `fine_i` into an NMOS diode. The footers copy that diode 26 times, and a PMOS diode fed from the same current sets the headers. The starving devices are long (L = 0.3 µm) and wide so that they stay saturated, and the inverters are strong low-threshold devices (NMOS 24 µm, PMOS 36 µm at L = 0.35 µm). The frequency therefore follows the starving current closely (as its 0.6th to 0.9th power), which keeps the tuning curve straight, and the ring drifts alike over temperature at every corner.

Each ring node carries a binary bank of cap_mim_m3_1 units, 2 µm x 2 µm (about 9 fF), with 1, 2, 4, 8 and 16 units switched to vss by NMOS switches of 1 µm a unit. A band code bit at vdd connects its capacitors, so a higher band code lowers the frequency. Wire estimates (12 fF a ring node and 0.5 fF a unit on the switch side) are in the netlist as `cw_*`.

### Fine DAC

`fine_dac` adds 0 to 39.4 µA to `fine_i`. The four MSBs are decoded by kit gates into 15 thermometer segments of 2.5 µA (64 LSB), and the six LSBs switch binary cells of 39 nA a unit. The segment current is a quarter bias unit, taken through a local NMOS and PMOS mirror. The LSB cells mirror a diode of 65 cells fed by one segment current, so the LSBs at full scale stay just below one segment and every step is positive. Each cell is a PMOS source with a PMOS switch into `fine_i`. A higher fine code raises the frequency.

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

## Results

Schematic, `dco` bench, one run a corner. The wire loads are estimates, and the core is not drawn yet.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_mhz (row: at most 875) | 528.9 | 422.9 | 665.3 |
| f_high_mhz (row: at least 1125) | 2078.5 | 1639.1 | 2605.9 |
| overlap_min_pct (row: at least 10) | 91.9 | 87.1 | 95.1 |
| span | 3.93 | 3.88 | 3.92 |
| fine_range_min_pct | 41.3 | 32.5 | 50.4 |
| band_step_max_pct | 12.8 | 15.6 | 9.6 |
| nominal_band, nominal_code | 15, 442 | 8, 421 | 26, 482 |
| nominal_mhz | 998.2 | 996.9 | 999.0 |
| gain_khz_per_code | 463 | 372 | 540 |
| duty_pct | 50.1 | 48.6 | 50.6 |
| power_mw | 5.43 | 4.57 | 6.78 |
| drift_pct | -0.4 | 0.2 | 3.0 |
| run time | 353 s | 377 s | 543 s |

The divider on `div_in` takes about half of each run's time.

The tuning curves and band edges at tt are in `doc/img/dco_tuning_tt.png`, made by `scripts/plot_dco.py` from the tt run folder.

![DCO tuning at tt](../img/dco_tuning_tt.png)

## Open points

- The gain per code falls across the fine range. At tt on band 15 it is 0.50 MHz a code at 15% of the range and 0.39 MHz at 85%, against 0.44 MHz between 20% and 80%, where the logic reads it. That is +13% and -12%, against the 8% share in the loop-gain budget. Between 30% and 70% it stays within ±8%.
- No layout exists. An extracted ring was seen elsewhere on this kit at 0.45 to 0.8 of its schematic frequency. Here most of the node capacitance is drawn MIM, and at ss_hot the highest frequency is 1.39 times the 1181 MHz (1125 MHz with 5% to spare) that the band plan needs.
- The crossings (ss at -40 °C, ff at 125 °C and 1.71 V, passives against transistors) were run on the bias reference only, not yet on the `dco` bench.
- Phase noise and jitter are not estimated yet. ngspice devices are silent in a transient, so no figure from this bench is a random jitter.
