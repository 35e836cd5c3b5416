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

`signoff sim signoff/hunker_tick.toml dco --corner CORNER` runs `benches/dco.sp`. The bench drives the fixture from voltage sources behind 1 kΩ and loads `div_in` with the front of the divider at ratio 16, on the auxiliary supply. The front is the divider's input buffer (the `divider_input` subcircuit of the divider netlist, which the divider itself instantiates), then cell 0, loaded by cell 1 as in the divider. Cell 1 ends the chain with mod_in high, as the divider's last cell does. The ring sees nothing past the input buffer's gates, and `tests/test_dco_bench.py` checks that the bench connects the buffer and the two cells as the divider does.

For every band the bench measures the frequency at fine codes 0 and 1023, as the mean of four periods at clk_out after the ring has settled, with 50 time steps a period. It then measures codes 256, 512 and 768 of the band whose range is centred nearest 1.0 GHz, interpolates the code for 1.0 GHz, and runs that code for 16 periods (duty and power), and again at -40 °C and 125 °C (drift). The band table goes to `dco_bands.txt` and the tuning points to `dco_curves.txt` in the run folder. `benches/dco_post.py` reads the table and prints the band figures.

Each point is a transient of its own from the DC operating point. Timing starts at the second rising edge after 3 ns, which gives the starving gates time to reach their running level, so the last timed edge lies at most six periods after 3 ns (18 at the 1.0 GHz point). The bench sizes each transient from a frequency estimate to hold those six periods with 5% to spare, and takes the time step from a second estimate on the high side. A four-period transient ends at the first time point after its last timed edge. The deck's one `.meas` line repeats the control section's measure of that edge (`t_last`, the sixth rising edge after 3 ns), and with `autostop` set ngspice ends the transient as soon as it is met, so the time points up to the edge are those of the whole window and the readings do not change. The 16-period run at the 1.0 GHz point turns `autostop` off and runs its whole window. The bench saves only the two vectors its measures read (`clk_out` and the supply current). Note that every transient must be started from the control section, because with a `.meas` line in the deck batch-mode ngspice runs the netlist's own analysis again after the control section (failure note, a measurement in the deck ran the transient twice).

| Point | Window estimate | Time step from |
|---|---|---|
| band 0, code 0 | 1.1 GHz | 1.8 GHz |
| band b, code 0 | 0.95 times code 0 of band b - 1 | the same |
| band b, code 1023 | code 0 times the fine range of band b - 1 (1.35 for band 0) | 1.6 times code 0 |
| tuning point | the chord between the band's two edges | 1.02 times the chord |
| 1.0 GHz point | 1.0 GHz | 1.0 GHz |
| drift points | the point before | the same |

A point whose transient holds too few edges is run again with a window twice as long, and a point that runs more than 10% faster than its step estimate is run again on a step from its measured frequency, up to four runs in all. The bench solves with KLU and finds each operating point by source stepping alone (`noopiter`, `gminsteps=0`). At ff_cold the default path, a failed Newton attempt and then gmin stepping, took about 1000 iterations an operating point, source stepping about 470, and the two reached the same bias within 2 µV at tt, ss_hot and ff_cold. Source stepping also converged on four points each at the ss_cold and ff_hot crossings. It needs the ring's initial condition, so the bench reads the supply from its source instead of running a DC operating point of its own, which failed to converge by source stepping at ss_hot.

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

Schematic, one run a corner of each bench, with the current-steering fine DAC. The wire loads are estimates, and the core is not drawn yet. Three runs shared the machine at a time, so the run times are longer than a run alone takes. The dco bench's figures and run times in the first table come from the bench before its run time was cut (see Run time of the dco bench below), whose band edges agree with the present bench's within 0.1%.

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

The gain per code at the preset band, from a cubic fit through the five measured codes (0, 256, 512, 768, 1023), is given below against its mean between 20% and 80% of the range, where the logic reads it.

| Gain per code | tt, band 15 | ss_hot, band 8 | ff_cold, band 25 |
|---|---|---|---|
| at 15% of the range | 0.473 MHz | 0.421 MHz | 0.531 MHz |
| mean, 20% to 80% | 0.405 MHz | 0.334 MHz | 0.477 MHz |
| at 85% of the range | 0.354 MHz | 0.280 MHz | 0.428 MHz |
| deviation at 15% and 85% | +17%, -12% | +26%, -16% | +11%, -10% |

The preset band's tuning curve and every band's range at tt, from the present bench's run on the schematic (table in Ending each transient at its last timed edge), are in `doc/img/dco_tuning_tt.png`, made by `scripts/plot_dco.py` from the tt run folder.

![DCO tuning at tt](../img/dco_tuning_tt.png)

### Run time of the dco bench

The bench took 636 s of CPU at tt and 937 s at ff_cold with three runs on the machine (table above), and its ff_cold run came close to 60 minutes in a whole CI run. ngspice's statistics (`rusage all`) of the bench at commit 93e7915 put 70% of the time at tt and 76% at ff_cold in device evaluation and about 20% in the sparse solver. The operating points took 19% at tt and 40% at ff_cold, since their Newton attempt failed at most points and gmin stepping took over. They averaged 240 iterations an operating point at tt and 1040 at ff_cold. The whole divider on `div_in` held 194 transistors, where its front holds 86.

The shortened bench measures the same points in the same way. The divider's front replaced the whole divider, the solver is KLU, each operating point is found by source stepping, the probe run at band 0 is gone, and each window holds the six periods after 3 ns with 5% to spare instead of 7.6 periods. The table compares the two benches at tt and ff_cold on the schematic (`signoff sim signoff/hunker_tick.toml dco --corner CORNER`, at commit 93e7915 and at commit ee6e1de, which differs from the shortened bench only in running a DC operating point of its own to read the supply). Every run shared the machine's eight cores with five to eight other ngspice jobs, which raises a run's CPU time up to three times over its time alone, and the runs before met more load than the runs after.

| | tt, before | tt, after | ff_cold, before | ff_cold, after |
|---|---|---|---|---|
| CPU time, machine shared | 1946 s | 1004 s | 3052 s | 1136 s |
| CPU time alone, estimate | 636 s, three runs on the machine (table above) | 330 s to 370 s | 937 s, as at tt | 350 s to 530 s |
| transients | 77 | 76 | 79 | 76 |
| time points | 48684 | 43156 | 53881 | 45781 |
| Newton iterations | 225814 | 205696 | 331326 | 244284 |
| of them in operating points | 18780 | 22154 | 82484 | 35045 |
| f_low_mhz | 529.12 | 529.24 | 666.18 | 665.97 |
| f_high_mhz | 2031.34 | 2031.36 | 2529.19 | 2529.15 |
| overlap_min_pct | 91.30 | 91.34 | 94.58 | 94.60 |
| span | 3.839 | 3.838 | 3.797 | 3.798 |
| fine_range_min_pct | 38.79 | 38.78 | 47.08 | 47.01 |
| band_step_max_pct | 13.78 | 13.87 | 10.37 | 10.44 |
| nominal_band, nominal_code | 15, 475 | 15, 476 | 25, 482 | 25, 481 |
| nominal_mhz | 997.63 | 998.12 | 999.35 | 998.91 |
| gain_khz_per_code | 424.8 | 425.6 | 495.8 | 493.3 |
| duty_pct | 50.17 | 50.10 | 50.70 | 50.74 |
| power_mw | 5.641 | 5.632 | 6.962 | 6.950 |
| drift_pct | 1.98 | 2.08 | 5.15 | 5.16 |
| gain at 15% and 85% of the range against its mean (cubic fit, preset band) | +17.0%, -12.6% | +16.0%, -13.0% | +11.4%, -10.9% | +12.5%, -10.0% |

No run here had the machine to itself, and a run's CPU time per Newton iteration rose with the load, so the time alone is estimated. The earlier runs in the first table are scaled by the ratio of the two benches, taken two ways. The first is the ratio of the CPU times in this table (0.52 at tt, 0.37 at ff_cold), which the heavier load on the runs before makes too favourable. The second is the ratio of Newton iterations (0.91 and 0.74) times the ratio of CPU per iteration of the two benches' netlists and options on the same four points, run one after the other (0.64 at tt, 0.70 and 0.77 in two pairs at ff_cold). The bench therefore takes about 6 minutes of one core alone at tt and 6 to 9 at ff_cold, against 11 and 16 before.

Band by band, the edges of the two benches agree within 0.1%, with a mean difference under 0.02% at both corners. That is the scatter between two runs of the shortened bench whose operating points differed by a few microvolts (gmin stepping against source stepping, at tt), in which single edges moved by up to 0.16%. The tuning points moved by up to 0.16%, since they now run at about 51 time steps a period instead of the 45 to 63 that the earlier frequency estimates gave. With them the gain per code moved by up to 0.5%, the preset code by one, and the cubic fit's deviations by about one point. Drift is a difference of two such readings, and it moved by 0.1 points at tt. The ff_cold run before needed two runs again after a window that was too short, and the runs after needed none.

At ss_hot the shortened bench gave f_low_mhz 422.85, f_high_mhz 1618.31 and overlap_min_pct 86.38, against 423.1, 1618.4 and 86.4 in the CI run of 20 December 2026, with every band edge within 0.09% of that run's, in 872 s of CPU on the shared machine. The cubic fit's deviations at its preset band 8 came out at +25.6% and -16.5%.

#### Ending each transient at its last timed edge

In the whole CI run on commit 86a1e6f, with every bench at once, the bench took 1426 s of CPU at tt, 1251 s at ss_hot and 1690 s at ff_cold (the total time that ngspice logs). At tt its 76 transients held 43157 time points and 204383 Newton iterations, and no point was run again at any of the three corners. The operating points took 10% of the iterations (about 275 an operating point by source stepping), and the transients about 4.2 iterations a time point at 50 to 62 steps a period. Of the accepted time points, the first 3 ns of each transient held about 30%, the wait for the second rising edge after 3 ns 15%, the timed periods 40%, the window after the last timed edge 8%, and the tuning curves of the preset band's two neighbours 7.5%.

The bench now ends every four-period transient at its last timed edge (autostop, see The dco bench) and measures the tuning curve of the preset band alone, since neither a figure nor the post script reads the neighbours' curves. It also saves only `clk_out` and the supply current, which took about 3% off the transient time in a run of three points. Every band, code, window start and time step is as before. The table compares the CI run above with the present bench on the schematic (`signoff sim signoff/hunker_tick.toml dco --corner CORNER`), each run sharing the machine's eight cores with seven to nine other ngspice jobs (load average 7 to 11).

| | tt, CI run | tt, present | ff_cold, CI run | ff_cold, present |
|---|---|---|---|---|
| CPU time, machine shared | 1426 s | 935 s | 1690 s | 1055 s |
| transients | 76 | 70 | 76 | 70 |
| time points | 43157 | 36335 | 45782 | 38529 |
| Newton iterations | 204383 | 173406 | 242033 | 205824 |
| of them in operating points | 20830 | 19218 | 32791 | 30215 |
| f_low_mhz | 529.241 | 529.241 | 665.967 | 665.967 |
| f_high_mhz | 2031.36 | 2031.36 | 2529.15 | 2529.15 |
| overlap_min_pct | 91.3359 | 91.3359 | 94.5959 | 94.5959 |
| nominal_band, nominal_code | 15, 476 | 15, 476 | 25, 481 | 25, 481 |
| nominal_mhz | 998.115 | 998.115 | 998.915 | 998.915 |
| gain_khz_per_code | 425.554 | 425.554 | 493.313 | 493.313 |
| duty_pct | 50.102 | 50.102 | 50.7432 | 50.7432 |
| power_mw | 5.63243 | 5.63243 | 6.95021 | 6.95021 |
| drift_pct | 2.07956 | 2.07956 | 5.16254 | 5.16254 |

The figures and every band edge and tuning point of the preset band came out the same to the printed digits. At ss_hot the present bench took 810 s with 152704 iterations and 34253 time points, against 1251 s, 182254 and 41183 in the CI run, with every figure and point the same as well. The Newton iterations, which do not depend on the load, fell by 15% to 16% at the three corners. The CPU time fell by more than that, since the present runs met a lighter load than the CI run did (the CPU time an iteration was 5.4 ms against 7.0 ms at tt).

These were tried on the same points and left out:

| Change | Effect |
|---|---|
| reltol=2e-3 | 10% fewer iterations, frequencies moved by up to 0.06% |
| abstol=1e-10 or vntol=1e-5 | about 2% fewer iterations |
| every node's `.nodeset` from the operating point at code 0, with the Newton attempt before source stepping | 44 iterations instead of 278 at code 0, but 50 to 70 more at the other codes, where the Newton attempt failed and source stepping followed. About 3% of the iterations in all, from 2268 node voltages of one corner and one code that a deck can only hold fixed and that every circuit change would make stale |
| fixed source stepping (`srcsteps` 8 or 12) | failed at tt, and ngspice fell back to a transient operating point |
| 50 steps a period at code 1023 instead of 1.6 times code 0 | f_high_mhz 0.05% lower, a coarser reading, so the step estimate stays |
| pausing the transient to end it at the last edge | moved frequencies by up to 0.08% (failure note, a paused transient read a different frequency) |

The remaining time is in the part of each transient that nothing measures but that sets the state the timed periods start from (3 ns and the wait for the second rising edge, over half of the time points), and in the operating points (11%). Neither can be cut without changing what the bench reads.

#### Points stepped within one transient

A bench that stepped the fine code from 0 to 1023 within one transient of each band, or stepped the band at a fixed code, would save the operating points and the first 3 ns of most runs. It would not read the same frequencies, for three reasons found on the schematic at tt (decks made from the bench's netlist at 9ea58eb, run in ngspice directly):

- A transient from the operating point reads its four periods while the starving gates still settle. At band 0 and code 1023 the four periods gave 2031.3 MHz, and the period settled to 2027 MHz to 2028.5 MHz after 7 ns, so the bench reads 0.19% high there. At band 0 and code 0 it reads about 0.7% high (1445 MHz against 1434 MHz settled). A reading taken once the ring has settled is therefore 0.2% to 0.7% lower, and by different amounts at the two ends of a band.
- A step of the fine code from 0 to 1023 at 10 ns in band 0 moved the frequency from 11.7 ns on and left it 0.6% short 9 ns after the step and within 0.1% of its final value only about 12 ns after it, against the 3 ns and one or two periods that a run from the operating point spends before its timed periods.
- A band change leaves the bottom plates of the capacitors it switches off floating, and the stepped bands read 0.66% to 1.0% low (failure note, DCO bands stepped in one transient read low).

Two smaller changes were run side by side with the bench at 9ea58eb and taken back (`signoff sim signoff/hunker_tick.toml dco --corner CORNER`, schematic, both benches at once on one host with other helpers' runs beside them). A relative tolerance of 2e-3 together with a time step at code 1023 from 1.05 times the window estimate (about 52 steps a period) changed the Newton iterations by -6%, -8% and +2% at tt, ss_hot and ff_cold and the CPU time by +1%, -11% and +3%, and moved single band edges by up to 0.15%. The bench is therefore as described above. It logs the analysis time once every band edge is measured, so the run log gives the share of the 64 band-edge runs against the tuning points, the 1.0 GHz point and the drift runs.

In the run at 9ea58eb at tt (`signoff sim signoff/hunker_tick.toml dco --corner tt`, schematic, on the same host with other helpers' runs beside it), ngspice's analysis took 279 s, of which 44 s in the 70 operating points (19,218 Newton iterations, 11% of 173,406) and 236 s in the transients (36,335 time points, 4.2 iterations a point). Loading the matrix took 73% of the analysis time.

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

| Figure | ss_cold | ff_hot | sf | fs | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|
| f_low_mhz (row: at most 875) | 391.2 | 736.0 | 533.0 | 519.2 | 717.6 | 353.3 |
| f_high_mhz (row: at least 1125) | 1699.7 | 2236.1 | 2091.6 | 1907.0 | 1863.5 | 1958.0 |
| overlap_min_pct (row: at least 10) | 82.7 | 94.6 | 90.5 | 91.8 | 91.6 | 89.4 |
| span | 4.35 | 3.04 | 3.92 | 3.67 | 2.60 | 5.54 |
| fine_range_min_pct | 29.3 | 39.4 | 36.6 | 40.0 | 26.3 | 52.0 |
| band_step_max_pct | 23.9 | 9.3 | 16.0 | 11.7 | 13.0 | 14.0 |
| nominal_band, nominal_code | 8, 551 | 27, 431 | 15, 442 | 14, 490 | 21, 388 | 8, 511 |
| nominal_mhz | 999.7 | 999.2 | 999.9 | 996.4 | 1000.5 | 996.3 |
| gain_khz_per_code | 297 | 436 | 409 | 424 | 301 | 541 |
| duty_pct | 51.1 | 48.3 | 51.1 | 49.0 | 47.9 | 51.8 |
| power_mw | 4.20 | 6.32 | 5.34 | 5.91 | 5.39 | 5.93 |
| drift_pct | 3.75 | 4.96 | 2.45 | 4.89 | 4.39 | 2.32 |
| commit | 575d538 | 792dc20 | 575d538 | 575d538 | 575d538 | 575d538 |
| ngspice analysis time, machine shared (s) | 1119 | 35 min of wall time | 1174 | 1064 | 1038 | 1324 |

The ss_cold, sf, fs, ss_hot_rc_low and ff_cold_rc_high runs used the shortened bench (see Run time of the dco bench), side by side with the three loop benches of a whole CI run. An earlier run at ss_cold, on the longer bench and with no tripled time-out, was stopped by signoff after 30 minutes with bands 0 to 15 in its table, and the whole run above agrees with it on those bands (f_high_mhz 1699.7 MHz, least overlap 82.7%).

Every crossing meets the three band rows. The narrowest figures are the least fine range over the bands at ss_hot_rc_low (26.3%, where the plan asks at least 30% of f at the band in use) and the largest band step at ss_cold (23.9% of the fine range, against the plan's 20%). Both come with slow transistors, and the band rows themselves keep wide margins there.

At ff_hot the preset for 1.0 GHz sits in band 27 of 32, against band 25 at ff_cold. The gain per code at that band, from a cubic fit through codes 0, 256, 512, 768 and 1023 against its mean slope between 20% and 80% of the range, is 0.509 MHz at 15% of the range, 0.406 MHz on average and 0.322 MHz at 85%, that is +26% and -21%. The bow is thus at least as large as at any of the three sign-off corners, where it is +17% and -12% (tt), +26% and -16% (ss_hot) and +11% and -10% (ff_cold).

The gain's bow was fitted at ff_hot only; the tuning points of the other crossings are in their run folders' `dco_curves.txt` but were not fitted.
