# Divider

The divider takes the restored DCO clock and gives the divided clock, div_clk, for the TDC and the logic's Gray counter. It divides by any N from 8 to 31, set by the 5-bit ratio code. In lock N is 14 to 18, and the band search runs it at 8.

## Design

Four TSPC 2/3 cells (`tspc23`) form a modular chain. Cell 0 is clocked by the input through two inverters, and each further cell is clocked by the fo output of the one before it. Every cell holds three TSPC flops, all on the rising clock:

| State | Next state | Use |
|---|---|---|
| a (fo) | !(a or b) | prescaler, clock of the next cell |
| b | a and p and mod_in | the swallowed period |
| r (mod_out) | a and mod_in | modulus request to the cell before |

A cell divides by 2, or by 3 in the one output period in which it sees mod_in high while p is high. Cell 3 has mod_in tied high, so its output period is the period of the whole chain, and each cell below it swallows at most one of its own input periods per output period. The ratio is therefore N = 16 + 8 p3 + 4 p2 + 2 p1 + p0.

For N below 16, ratio4 is low and a kit or2b gate holds cell 2's mod_in high, so cell 2 ends the chain and N = 8 + 4 p2 + 2 p1 + p0. Cell 3 keeps running but takes no part.

Each flop's first stage holds its next-state gate, so its third stage drives the true state. No state is ever high in two clock periods running, so no third stage meets the held-high case in which a TSPC output dips. The outputs (fo and mod_out) are free of glitches.

div_clk is the mod_out of the last cell in use (cell 3 for N of 16 and above, cell 2 below), through a kit mux2 and a kit clkbuf_2. That signal is high for one input period of the last cell, which is the period that holds every swallowed period of the cells below. The high time is therefore 8 + 4 p2 + 2 p1 + p0 input periods for N from 16 to 23, and 4 + 2 p1 + p0 for N from 8 to 15. The duty cycle is 50% at N = 8 and 16, 43% at 14, 47% at 15, 53% at 17 and 56% at 18. Over all ratios it lies between 33% (N = 12 and 24) and 65% (N = 23).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| in | input | restored DCO clock, full swing, rising edges counted |
| ratio4..ratio0 | input | N in binary, 8 to 31, static while dividing |
| div_clk | output | divided clock, period N input periods |

Codes 0 to 7 have ratio4 and ratio3 both low and divide by 8 plus the code, like codes 8 to 15. Every ratio input must be driven by a kit standard cell.

## Timing

The rising edge of div_clk follows the rising input edge that ends the output period by a fixed delay, through the input inverters, the ripple of the cells and the output select.

| Corner | in to div_clk, N = 16 to 31 | in to div_clk, N = 8 to 15 |
|---|---|---|
| tt | 0.83 ns | 0.70 ns |
| ss_hot | 1.09 ns | 0.93 ns |
| ff_cold | 0.67 ns | 0.56 ns |

The phase of div_clk thus moves by one cell delay (about 0.13 ns at tt) when ratio4 changes. This is a constant offset for the TDC in lock.

The input capacitance at `in`, taken as the charge drawn on a rising edge over vdd at 1.0 GHz, is 5.9 fF at tt, 6.5 fF at ss_hot and 8.6 fF at ff_cold.

## Start-up and ratio changes

The divider has no reset. From any state of its flops it divides correctly from its second output period on.

A deck still needs one defined state at its operating point, because the TSPC outputs hold only charge while their clock is low, and a level there is set only by leakage and gmin. Each cell therefore starts every flop at 0 with its clock low: initial conditions hold fo, b and mod_out at 0 V through the operating point, and nodesets guide the first and precharged stages to the levels that go with them. fo of one cell is the next cell's clock, so the whole chain is consistent once the input is low at the operating point. A deck must hold `in` low there. The divider bench does so with its pulse source, and the loop deck does so through the ring's initial state. This was checked on the cell equations for all 4096 states at every ratio, and on the schematic at tt and 1.0 GHz from the DC operating point and from eight random states of every flop node.

When the ratio changes, the output period in progress can take any length, down to a few input periods, and a change of ratio4 moves the edge by one cell delay. Every later period is correct. The logic must therefore ignore the divided clock for one output period after it writes the ratio. In schematic runs at tt (8 to 16, 16 to 14, 14 to 18, 15 to 17, 18 to 15 and 16 to 8, at several phases), the first full period after the change was always correct.

## Results

The figures come from `signoff sim signoff/hunker_tick.toml divider --corner CORNER`, on the schematic.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fmax_ghz, every ratio 14 to 18 (limit ≥ 1.3) | 2.73 | 2.08 | 3.48 |
| fmax8_ghz, ratio 8 | ≥ 4.0 | 3.58 | ≥ 4.0 |
| duty_min_pct at 1.0 GHz, ratios 8 and 14 to 18 | 43.1 | 43.3 | 42.8 |
| duty_max_pct at 1.0 GHz | 55.7 | 56.0 | 55.6 |
| power_mw at 1.0 GHz, N = 16 (budget 1.5 at tt) | 0.21 | 0.20 | 0.23 |
| run time, one thread | 3.2 min | 4.3 min | 4.2 min |

The table was run before the cells had their defined start. The present netlist was run again at ff_cold through the same command and gave the same figures: fmax_ghz 3.48, fmax8_ghz ≥ 4.0, duty 42.8% to 55.6% and 0.23 mW. Its first operating point, without initial conditions, still needs true gmin stepping, and each transient's operating point needs dynamic gmin stepping, because the series nodes inside the flops' stacks are still held by leakage alone at -40 °C.

Ratio 15 sets fmax at every corner, because its first cell swallows one period and the modulus request from cell 1 has the least time to arrive.

## Testbench

The testbench `benches/divider.sp` drives `in` from a pulse source with 40 ps edges through a kit inv_1 and inv_2, which stand in for the restore stage of the oscillator. The ratio inputs come through kit buf_1 cells. div_clk drives a kit dfxtp_1 clock pin (the logic's Gray counter), a kit inv_1 that stands in for the TDC's div input (an inverter of 0.42/1.0 µm) and a 20 fF wire estimate. The whole TDC is not loaded onto the divider, because it would multiply the run time by six and its line sits behind that one inverter. The divider has its own supply, so the power excludes the driver and the loads.

Every run starts from the DC operating point, skips the first output period, and then checks three output periods. A period is correct when it is within a quarter of an input period of N input periods. From the power-up state the first output edge follows the 5th input edge for N below 16 and the 9th from 16 on, on the cell equations and in every run at tt, so a run's window ends one input period and 2 ns after the input edge that ends its last counted period. The run itself ends at the first time point after the fifth rising edge of div_clk, which closes the last counted period: a `.meas` line on that edge and ngspice's autostop end the transient there, so the time points up to it are those of the whole window. A run with fewer edges runs on to the end of its window and fails the count. The duty runs at 1.0 GHz for N = 8 and 14 to 18 come first, and the power is taken at N = 16 over the counted periods.

fmax_ghz is the highest frequency at which every N from 14 to 18 divides correctly, on a grid of 64 steps from 1.0 to 4.0 GHz (46.875 MHz apart), and fmax8_ghz is the same for N = 8. A figure of 4.0 GHz means that the divider was still correct at the top of the grid. The search assumes that a divider that is correct at some frequency is also correct at every lower one in the range. It therefore narrows only the ratio that failed lowest, and then runs every other ratio once, one step below that failure. N = 15 leads until another ratio fails lower, because it sets fmax at every corner. The search starts from a guess made from the delay between the input source and div_clk in the duty run at N = 15, which scales with fmax (fmax times that delay came to 2.30 at tt and 2.35 at ff_cold). From the guess the step widens to 1, 2 and 4 steps while the runs agree, and bisection takes over once one run has passed and another failed. A poor guess costs runs but does not change the figure, which is the grid step that a bisection over the whole grid finds. If a run at 1.0 GHz fails, the bench prints 0 for the frequency it bears on and leaves out the duty cycle.

The measurement in the bench's control section has known-answer tests in `tests/test_divider_bench.py`. They run the same section and the bench's `.meas` line around a behavioural stand-in with known failing frequencies, duty cycles and supply load, whose first output edge comes at the same input edge as the divider's, and check that every correct run ended at its fifth rising edge. A run with fewer edges misses the measure, which ngspice reports as a failed measurement, and the test runner lets that one line through. signoff reports the measure as `last_counted=none` and judges the run, because no other line reads it (the N = 8 run at 3.625 GHz at ss_hot, with four rising edges, in the runs below).

## Run time

The bench used to search with a bisection from 1.0 and 4.0 GHz that ran all five ratios at every frequency that passed, and each run lasted 5.2 output periods and 2 ns. That made 27 transients at tt, 37 at ss_hot and 31 at ff_cold, of 1200 to 3400 time points each. Device evaluation takes about three quarters of a run's time. In the CI run on 86a1e6f, with every bench at once, the bench took 887 s of CPU at tt, 928 s at ss_hot and 858 s at ff_cold.

The present bench runs the same six duty runs and finds the same grid step with fewer runs, because only the leading ratio is narrowed and the guess lands within a step of the figure. Each run is 9% to 16% shorter, and the solver is KLU, which gave the same time points and edges to seven digits as the default solver on a run at N = 16. A relative tolerance of 2e-3 saved 14% of the Newton iterations in the same run but moved the output edges by up to 48 ps, so the default of 1e-3 stays.

The table compares the two benches on the schematic (`signoff sim signoff/hunker_tick.toml divider --corner CORNER`). The run before at tt was at commit c3083a5, the one before at ff_cold was part of the CI run on 2190bfc, and the runs after used the present bench. CPU time is ngspice's analysis time. Every run shared the machine with 7 to 11 other ngspice jobs, so each took longer than it would alone.

| | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| transients | 27 | 13 | 31 | 15 |
| time points | 66000 | 28300 | 76400 | 32300 |
| CPU time, machine shared | 471 s | 195 s | 606 s (whole CI run) | 204 s |
| fmax_ghz | 2.73438 | 2.73438 | 3.48438 | 3.48438 |
| fmax8_ghz | 4 | 4 | 4 | 4 |
| duty_min_pct, duty_max_pct | 43.0553, 55.7421 | 43.0553, 55.7421 | 42.7893, 55.5768 | 42.7893, 55.5768 |
| power_mw | 0.21166 | 0.21166 | 0.230053 | 0.230053 |

The ff_cold run after used a guess factor of 2.32 and took four runs for N = 15 where the present factor of 2.36 takes two, so the present bench runs 13 transients there. The bench was not run at ss_hot after the change. There the old bench's 37 transients included eight at N = 8, since fmax8 lies below 4.0 GHz, and the guess for N = 8 is taken from the ss_hot figures of the old bench.

The bench now ends each run at its fifth rising edge of div_clk instead of at the end of its window (see Testbench). The window ran on for one input period and 2 ns less the delay from the input to div_clk past that edge, so this takes 3% to 6% of the time points off. The duty runs at 1.0 GHz take about 60% of the analysis time (4.6 s at N = 8 to 10.7 s at N = 18 at tt) and the search's runs about 2 s to 6 s each, which the log shows because each run prints the analysis time so far. The table compares the bench at 9ea58eb and the present bench, both run at once on one host (8 cores shared with other helpers' ngspice runs), one corner at a time, through `signoff sim signoff/hunker_tick.toml divider --corner CORNER` on the schematic. The bench at 9ea58eb logs no iteration count, so its counts come from the same run decks run again with `rusage all`, which repeat the analysis exactly.

| | tt, 9ea58eb | tt, present | ss_hot, 9ea58eb | ss_hot, present | ff_cold, 9ea58eb | ff_cold, present |
|---|---|---|---|---|---|---|
| CPU time (analysis), s | 68.2 | 71.1 | 59.9 | 58.0 | 67.9 | 64.6 |
| Newton iterations | 137,222 | 131,076 | 126,623 | 122,316 | 149,923 | 142,221 |
| time points | 29,946 | 28,561 | 29,671 | 28,650 | 30,261 | 28,619 |
| fmax_ghz | 2.7344 | 2.7344 | 2.0781 | 2.0781 | 3.4844 | 3.4844 |
| fmax8_ghz | 4 | 4 | 3.5781 | 3.5781 | 4 | 4 |
| duty_min_pct, duty_max_pct | 43.055, 55.742 | 43.055, 55.742 | 43.332, 55.963 | 43.332, 55.963 | 42.789, 55.577 | 42.789, 55.577 |
| power_mw | 0.21166 | 0.21166 | 0.19713 | 0.19713 | 0.23005 | 0.23005 |

Every figure and every run's verdict came out the same to the printed digits, and the iterations fell by 3.4% to 5.1%. The CPU time an iteration varied by up to 9% between the two runs of a pair with the other runs beside them, which is more than the saving, so the tt pair shows the present bench slower.

## Crossings

The divider bench was run outside CI at crossings of the specification's ranges (1.8 V ±5%, -40 °C to 125 °C) that the three sign-off corners leave out. The crossing corners are defined in `benches/crossings/crossings.toml`, which includes the sign-off configuration and adds them, and each run is `signoff sim benches/crossings/crossings.toml divider --corner CORNER -j 1 --out build/crossings/divider_CORNER`, on the schematic. The commit is the one checked out when the run started. The runs at ss_cold, ff_hot and sf used TSPC cells without initial conditions or nodesets. The run at fs used the cells as they are now, with the initial conditions and nodesets of Start-up and ratio changes, which were in the working tree before they were committed in 7a36ac3.

| Crossing | Transistors | Supply | Temperature |
|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C |
| ff_hot | ff | 1.71 V | 125 °C |
| sf | sf | 1.8 V | 25 °C |
| fs | fs | 1.8 V | 25 °C |

| Figure | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|
| fmax_ghz, every ratio 14 to 18 (limit ≥ 1.3) | 1.98 | 2.97 | 2.69 | 2.73 |
| fmax8_ghz, ratio 8 | 3.34 | ≥ 4.0 | ≥ 4.0 | ≥ 4.0 |
| duty_min_pct at 1.0 GHz | 43.0 | 42.9 | 43.2 | 43.0 |
| duty_max_pct at 1.0 GHz | 55.8 | 55.5 | 55.7 | 55.7 |
| power_mw at 1.0 GHz, N = 16 | 0.18 | 0.20 | 0.21 | 0.21 |
| commit | af61cfe | e4eab53 | 8beb2e0 | 77e26ec |
| wall time, machine shared | 15 min | 12 min | 13 min | 16 min |

Slow devices when cold set the lowest fmax, 1.98 GHz, below the 2.08 GHz of ss_hot, and still 52% above the row. The skewed corners stay close to tt (2.73 GHz), at 2.69 GHz for sf and 2.73 GHz for fs. An earlier check at 0.25 GHz found the divider correct for N = 8, 18 and 31 at ss_hot and at ff, 1.71 V, 125 °C, so the dynamic nodes of the TSPC flops also hold at low input frequency.

The divider holds no kit resistors or capacitors, so the two crossings of passives against transistors (ss at 125 °C with low passives, ff at -40 °C with high ones) would repeat the ss_hot and ff_cold figures, as they did in the lines bench. They were not run.


## Not yet done

The bench has not yet been run with the oscillator's own restore stage or with the whole TDC as its load.
