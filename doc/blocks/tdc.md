# TDC and replica line

The TDC measures the phase of the divided clock against the reference once a reference cycle, in steps of one inverter delay. The replica line copies its delay line for the characterizer, which measures the step as a fraction of the reference period.

## Design

The divided clock (div) runs down a line of inverters (`tdc_stage`). Taps 1 to 32 each drive one sense flop (`sense_ff`). Two more stages after tap 32 load it as every other tap is loaded. The reference (ref) runs through a 16-stage centring line of the same stages, with the same gate load on every node, and then through two clock drivers to the 32 flops. Four loaded stages in the div path make up for the clock drivers, so a div edge that arrives with the reference edge is sampled near tap 16. The flops sample on the rising edge of the delayed reference. The falling edge of div runs down the line behind the rising edge and resets it, so div must stay high for at least the line delay (about 1.4 ns at tt and 1.8 ns at ss_hot) and low for as long before its next rising edge.

Odd stages invert the divided edge. The flop at an odd tap therefore gives its qb output to the word and the flop at an even tap gives q, so every bit is 1 once the edge has passed its tap.

Each flop splits its tap into two paths of equal delay, one inverting and one not, and a StrongARM latch compares them. Both inputs cross mid-rail at the same moment whether the tap rises or falls, so even and odd taps are sampled alike. An always-on nfet between the inner nodes of the latch lets it finish a decision when the input turns over during evaluation, and a NAND SR latch holds the result while the StrongARM precharges. Each tap sees the gate load of two small inverters (0.42/1.0 um) whatever the flop decides.

The dither shifts the sampling edge without touching the line. Three equal units, each a 2.0 um nfet switch and a 1.1 x 1.0 um nfet gate capacitor, hang on falling nodes of the centring line (c5 for dither0, c7 and c9 for dither1). Code d delays the sampling edge by about d/4 of a step. The units are gate loads like the line's own, so the shift follows the step over the corners.

The replica line has the same stages, the same loads on every tap and 32 sense flops clocked once an edge is halfway down it, as the TDC's flops are at zero phase error. A fixed delay of about 1.1 ns (long-channel inverters, then copies of the kit clock buffer and the TDC's input path) sits ahead of the line. A select gate at each end picks tap 0 or tap 32, and an output gate built from two halves with the stack order swapped gives both taps the same delay. The difference of the two tap delays is 32 stage delays.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| tdc | vdd, vss | supply | 1.8 V ±5% |
| tdc | ref | input | reference clock, rising edge samples |
| tdc | div | input | divided clock, rising edge measured, falling edge resets the line |
| tdc | dither1, dither0 | input | dither code d, static near the rising edge of ref |
| tdc | tdc_word31..tdc_word0 | output | thermometer word |
| replica_line | vdd, vss | supply | 1.8 V ±5% |
| replica_line | in | input | pulse from the characterizer's mux |
| replica_line | tap | input | 0 selects tap 0, 1 selects tap 32 |
| replica_line | out | output | `in` delayed, drives a kit and2 input |
| tdc_stage | vdd vss in out | | line inverter, 1.1/2.8 um |
| sense_ff | vdd vss ck d q qb | | q is the level of d at the rising edge of ck |

Every logic input (ref, div, dither1, dither0, in, tap) must be driven by a kit standard cell.

## Word format

tdc_word[k] is 1 when the rising edge of div has passed k + 1 stages at the sampling moment. The code n is the number of ones, and n - 16 is the phase error in steps, positive when div is early (DCO fast). `hunker_tick.tdc.decode` counts the ones, so a bubble next to the edge of the code costs nothing. It refuses a word that differs from the thermometer code of its own count more than two places from the edge, which catches a swapped tap polarity or a reversed bus. The sampling clock follows the reference pin by 0.92 ns at tt and 1.20 ns at ss_hot, so the word settles within about 2 ns of the rising edge of ref and holds until the next rising edge, so you can read it on the falling edge.

With dither code d the sampling edge moves later by about d/4 of a step, so n grows by d/4 on average and the logic subtracts d in quarter steps.

## Results

Every figure comes from the schematic with estimated wire loads. The runs use time steps of at most 10 ps, which read the step about 0.4% longer than 2 ps steps do (checked at tt on an earlier version of the line); the difference of two lines moved by less than 0.01 percentage points.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| TDC step, mean over 32 stages (ps) | 41.31 | 53.92 | 32.78 | lines bench |
| Replica step (ps) | 41.28 | 53.88 | 32.75 | lines bench |
| Replica less TDC step, no mismatch (%) | 0.08 | 0.07 | 0.09 | lines bench |
| Replica delay, tap 0, in to out (ps) | 1264 | 1710 | 947 | lines bench |
| Replica delay, tap 32, in to out (ps) | 2585 | 3434 | 1995 | lines bench |
| TDC step, fit of the transfer (ps) | 40.94 | 53.71 | 32.72 | transfer sweep, 24 skews |
| Zero-code skew, div ahead of ref (ps) | 24.0 | 32.0 | 24.4 | transfer sweep, 24 skews |
| Dither codes 1, 2, 3 (steps) | 0.25, 0.52, 0.78 | 0.24, 0.50, 0.74 | 0.24, 0.51, 0.75 | dither run |
| Flop settling at 10 ps from threshold (ps) | 235 | 337 | 86 | threshold search |
| Flop settling at 1 fs from threshold (ps) | 497 | 687 | 298 | threshold search |
| Rising less falling tap threshold (ps) | 1.2 | -0.8 | 0.6 | threshold search |
| Input capacitance of ref and of div (fF) | 1.79 | 1.81 | 1.78 | charge on a rising edge |
| Input capacitance of replica in, tap (fF) | 4.2, 3.3 | 4.3, 3.3 | 4.2, 3.3 | charge on a rising edge |

The threshold search, the flop settling and the input capacitances come from development decks that are not kept among the project's benches. The zero-code skew is where the straight-line fit of the code reads 16, the centre of code 16's bin. Flop settling is the time from the flop clock to q at mid-rail, with the tap edge that close to the flop's threshold. It grows by about 67 ps (tt), 88 ps (ss_hot) and 53 ps (ff_cold) for each decade closer, so a tap resolves within the 8 ns to the falling edge of ref unless it lies far below any noise in the circuit.

The mismatch run of the lines bench (24 fixed-seed samples at tt, run by signoff) gives a difference of mean stage delay between the replica and the TDC line of at most 1.02% (sample 7), with a standard deviation of 0.31%, against the specification's 4%. Over the same samples the TDC step lies between 40.92 and 41.61 ps and the replica step between 40.96 and 41.63 ps. The same figures came again from the mismatch run at commit a735437 (`signoff sim signoff/hunker_tick.toml lines --corner tt -j 2`), after the bench's operating point and transient were shortened. Its samples 1, 2, 3, 4 and 7 were also run on the bench of commit c3083a5, and the five figures of each agree to all ten printed digits.

The lines bench was also run once outside the corners of the configuration, at ss with 1.71 V and -40 C (TDC step 51.23 ps, difference 0.09%) and at ff with 1.71 V and 125 C (41.22 ps, 0.08%). The transfer sweep, the dither run and the threshold search were not run at these two points.

The 24 samples of the run at commit a735437 took 1270 s of CPU, two at a time on a machine carrying eight to ten other runs, or 53 s a sample with the netlist set-up, and 12 minutes of wall time. ngspice's analysis took 34 to 75 s a sample (45 s on average): 89 to 173 Newton iterations for the operating point and 1305 to 1361 for the transient over 314 to 321 time points. A separate run of sample 1 with `rusage all` spent about 19 s on the operating point, 24 s on the transient and 15 s on subcircuit expansion and parsing. Under the same conditions samples 1 to 3 of the bench at commit c3083a5 took 160 to 185 s of analysis each and 141 s of CPU a sample with the set-up, so a sample now costs 0.38 times as much. Its time alone on one core was not measured on an idle machine. At ff_cold the nominal sample reaches its operating point by source stepping and takes about 90 s of analysis. A 24-skew transfer sweep takes about 5 minutes and a dither run under a minute.

Sample 1 at tt on commit 9ea58eb, run again in ngspice with `rusage all` on a host shared with other runs (load average about 8), took 19.4 s of analysis and 7.8 s of subcircuit expansion and parsing before it. The operating point took 7.8 s for 121 Newton iterations, about 65 ms an iteration against 9 ms in the transient, because each iteration looks up every equation for each of the 64 initial conditions and the 64 nodesets on q. A plain `op` of the same netlist, which ignores the initial conditions, took 4.2 s for the same 121 iterations. The transient took 11.6 s for 1318 iterations over 317 time points and ended at 2.975 ns, 8 ps after tap 32 was read, so no time is spent after the last measured edge. The only stretch that no measurement uses is the 0.2 ns before the clocks start, about 20 of the 317 points. Removing the nodeset from the sense flop, which the initial condition duplicates in this bench, is expected to save about 3 s a sample (the look-ups of 64 nodes in 121 iterations), but the loop deck and the characterizer use the same cell.

## Benches

The lines bench (`benches/lines.sp`) drives the TDC with ref and div rising together through kit clock buffers, and the replica through a kit mux as the characterizer does. It times the TDC line from its input node to tap 32, and reads the replica at tap 0 and at tap 32 from one rising edge: a kit flop clocked by the AND gate behind the replica moves the tap once the tap 0 edge has passed. The bench checks that the tap moved between the two readings. It prints tdc_step_ps, replica_step_ps and stage_delay_mismatch_pct (the row line_match), and replica_tap0_ps and replica_tap32_ps.

The bench solves with KLU and ends its transient at the first time point after tap 32 has been read (about 3.0 ns at tt, later at the slow corners), through ngspice's autostop and a `.meas` line that repeats that reading. The time points up to there are those of a run to 4.5 ns, so the readings are the same. The sense flop's own nodeset starts q low, and the bench also holds q of every flop at 0 V by an initial condition through the whole operating point. At ff_cold the direct method does not converge, and the source stepping that follows would otherwise leave latches at their metastable point. The direct method gets 300 iterations (it took 89 to 173 in the 24 samples at tt) before source stepping starts. The bench checks that q and qb of every sense flop stood more than half the supply apart at time 0.

`hunker_tick.tdc.measure_transfer` sweeps the skew of div against ref at the corner, one skew a cycle, through the drivers that the loop uses (two kit inverters for each clock), and fits the step and the zero-code skew. The cycle is 6 ns rather than 16 ns to keep the transient short. The word is read at the falling edge of ref at the TDC pin. `measure_dither` gives the delay of the sampling clock at dither codes 0 to 3.

## Planted fault

`tests/faults/replica_wire_loads.patch` is a deliberate test bug that signoff applies to a copy of the project. It netlists the replica line without the 1.5 fF wire estimate on each node of its delay line (n0 to n33), so the replica's stages run faster than the TDC line's, and the characterizer reads a TDC step that is too short. The filter's normalisation then lowers the loop gain by about as much, and the fault is aimed at the model row tracking_bw_low.

The model bench on a patched copy at ss_hot (`signoff sim signoff/hunker_tick.toml model --corner ss_hot`, schematic block measurements) read the replica stage at 44.84 ps against 50.42 ps for the TDC line at −40 °C and 47.67 ps against 54.05 ps at 125 °C (11.1% and 11.8% short). The least loop gain over the twelve tracking cases fell to 0.737 and the least tracking bandwidth to 1.91 MHz, below the specification's 2.0 MHz, where the CI run on commit 1c68d90 gave 2.19 MHz. The other model rows were still met there. signoff's fault run repeats the model bench at all three corners in CI. In the CI run on commit 431aa1b it read 2.08, 1.91 and 1.94 MHz at tt, ss_hot and ff_cold, against 2.38, 2.19 and 2.21 MHz on the clean project, so the fault was caught at ss_hot and ff_cold.

## Crossings

The lines bench was run once at each crossing of the specification's ranges (1.8 V ±5%, -40 °C to 125 °C) that the three sign-off corners leave out. The crossing corners are defined in `benches/crossings/crossings.toml`, which includes the sign-off configuration and adds them:

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high |
| ff_hot | ff | 1.71 V | 125 °C | low |
| sf | sf | 1.8 V | 25 °C | typical |
| fs | fs | 1.8 V | 25 °C | typical |
| ss_hot_rc_low | ss | 1.71 V | 125 °C | low |
| ff_cold_rc_high | ff | 1.89 V | -40 °C | high |

Each run is one nominal sample without mismatch, on the schematic: `signoff sim benches/crossings/crossings.toml lines --corner CORNER --samples 0 -j 1 --out build/crossings/lines_CORNER`. The commit is the one checked out when the run started. The line netlists were the same in all of them.

| Crossing | TDC step (ps) | Replica step (ps) | Replica less TDC step (%, row line_match: at most 4) | Replica tap 0 (ps) | Replica tap 32 (ps) | Commit |
|---|---|---|---|---|---|---|
| ss_cold | 51.23 | 51.19 | 0.09 | 1604 | 3242 | 9a31e77 |
| ff_hot | 41.22 | 41.18 | 0.08 | 1257 | 2574 | dbec758 |
| sf | 41.79 | 41.76 | 0.08 | 1286 | 2622 | 1bfb28b |
| fs | 41.36 | 41.33 | 0.08 | 1261 | 2583 | 330ab07 |
| ss_hot_rc_low | 53.92 | 53.88 | 0.07 | 1710 | 3434 | 029f632 |
| ff_cold_rc_high | 32.78 | 32.75 | 0.09 | 947 | 1995 | c1e3006 |

The lines hold no kit resistors or capacitors, so the two passives crossings repeat the ss_hot and ff_cold figures exactly. The skewed corners move the step by less than 1.2% from tt.

A mismatch run at ss_cold with four fixed-seed samples (`signoff sim benches/crossings/crossings.toml lines --corner ss_cold --samples 4 -j 1 --out build/crossings/lines_ss_cold`, commit 3dc8799) gave differences of 0.36%, 0.49%, 0.65% and 1.23% (samples 1 to 4), against the specification's 4%. The TDC step lay between 50.70 ps and 51.40 ps and the replica step between 50.77 ps and 51.51 ps. An earlier run at ss_cold that asked for the row's 24 samples was stopped after its first eight. It gave the same four figures for samples 1 to 4, and 0.25%, 0.79%, 1.39% and 0.44% for samples 5 to 8, so the worst of the eight is 1.39%. Its run folder was emptied by the runs that followed.
