# hunker_tick

hunker_tick is an integer-N all-digital PLL IP for SKY130 at 1.8 V ±5% and -40 to 125 °C. It multiplies a 62.5 MHz reference by N = 14 to 18 and drives the clock root of a chip-to-chip serializer at 875 MHz to 1.125 GHz (1.0 GHz at N = 16), with a loop bandwidth of 3 MHz. A first-order delta-sigma loop around a replica of the TDC line measures the TDC step as a fraction of the reference period, so the normalisation of the loop filter follows process and temperature.

```
 ref_clk ──┬──────────────────────────────► TDC: 32-stage line, sense flops, 16-stage centring line with dither
           │                                   ▲                               tdc_word[31:0]
           │   div_clk ◄── divider: four TSPC 2/3 cells, ratios 8 to 31 ◄──┐          ▼
           │                                                                │   logic on ref_clk (rtl/): decode, PI filter,
           │   bias_ref ──► DCO: 3-stage starved ring, 5-bit MIM bank,     │   sequencer, band search, gain reader, lock
           │                10-bit fine DAC, two restore stages ────────────┼── detect, characterizer control, fallback,
           │                         ▲ band[4:0] fine[9:0]                  │   APB3 registers
           │                                                                └──► clk_buffer ──► clk_out (serializer)
           └──► characterizer: Johnson counter, replica line, charge pump, C_int, comparator ──► chr_bit
                                  ▲ tap, cal_omit, int_reset from the logic
```

After reset the logic waits for the bias, finds the band with the divider at 8, reads the DCO gain at two codes around the predicted lock code, presets the filter and closes the loop. The characterizer reads the TDC step in the background from the end of the bias wait and hands each good reading to the filter without a glitch. A reading out of range or a calibration that fails freezes the normalisation at NORM_TYP and sets STATUS.fallback. The logic guide (`doc/blocks/logic.md`) holds the ports, registers and sequence.

## Results

Each figure names its run and says whether it comes from the schematic (hand-written transistor netlists, no layout yet) or the model. "CI run" is the whole `.ci/run` (the pytest suite beside `signoff run signoff/hunker_tick.toml`) on a clean clone of this project at commit 7e4e234 with an empty HOME on 22 December 2026, on a machine with nothing else running, whose figures signoff judged. The pytest suite passed (387 tests), and signoff's last line was SIGNOFF OPEN: every failure stood on the pending list, and both planted faults were caught. The block guides in `doc/` hold the full tables. Limits are the specification's.

| Row of the specification (limit) | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| band_low_edge, lowest frequency of the band set (≤ 875 MHz) | 529.2 | 422.9 | 666.0 | dco bench, schematic, CI run |
| band_high_edge, highest frequency of the band set (≥ 1125 MHz) | 2031.4 | 1618.3 | 2529.2 | dco bench, schematic, CI run |
| band_overlap, least overlap of neighbouring bands (≥ 10%) | 91.3 | 86.4 | 94.6 | dco bench, schematic, CI run |
| line_match, replica against TDC line, worst of 24 mismatch samples (≤ 4%) | 1.02 | | | lines bench, schematic, CI run |
| dsm_reading, delta-sigma reading of 32 stages against the direct delay (≤ 5%) | 1.07 | 1.41 | 2.20 | characterizer bench, schematic, 8 frames a reading with the end residue, CI run |
| divider_margin, highest input frequency at every ratio 14 to 18 (≥ 1.3 GHz) | 2.73 | 2.08 | 3.48 | divider bench, schematic, CI run |
| lock_typical and lock_corners, reference cycles in lock at the end (≥ 32) | 36 of 45 (whole transistor run, 296.8 ps at the first filtered sample) | 39 of 48 (settling run, 292.3 ps) | 38 of 48 (settling run, 302.4 ps) | loop bench, schematic, CI run |
| short transistor run of the two-run form, correlation of the code's move with the filter's response (negative) | | −0.88 (start 89.7 ps) | −0.72 (start 41.0 ps) | loop bench, schematic, CI run |
| power, supply power in lock at 1.0 GHz (≤ 20 mW, at tt) | 6.54 | 5.64 (short run) | 8.01 (short run) | loop bench, schematic, CI run |
| clock_duty, duty at the serializer clock root (45% to 55%) | 49.95 | 48.32 (short run) | 50.51 (short run) | loop bench, schematic, CI run |
| model_agreement, model against transistors on the phase step (≤ 20%) | 13.6 | 17.5 | 6.4 | loop bench, model against the whole run (tt) or the settling run, CI run |
| tracking_bw_low and tracking_bw_high, bandwidth with tracking on (2.0 to 4.0 MHz) | 2.37 to 2.97 | 2.16 to 3.36 | 2.15 to 3.10 | model bench, model on the block measurements it made on the schematic at the corner, the worst over 64 divider start phases and both temperature ends, CI run; the bandwidth fit runs without the DCO's phase noise |
| fallback_pm, phase margin in fallback (≥ 40°) | 51.5 | 49.1 | 51.7 | model bench, as above, CI run |
| fine_headroom, ramp -40 to 125 °C and back with bands frozen (≥ 15%) | 39.2 | 37.3 | 32.9 | model bench, as above, with the DCO's seeded phase noise, CI run |
| lock_time_stretch, cold start to lock (stretch, ≤ 15 µs) | at least 80.9 (3 of 12 starts miss LOCKED) | 45.4 | at least 80.9 (9 of 12 miss) | model bench, as above, with the DCO's seeded phase noise sized from the jitter estimate, CI run; without the noise 16.7, 16.9 and 16.6 on the committed parameter files (note on the lock detector under the DCO's noise) |
| jitter, 10 kHz to 31.25 MHz (≤ 14 ps rms, stretch ≤ 11 ps) | 90.2 (estimate) | | | model bench at tt, estimate from the schematic, CI run; three design attempts on the starving path reached 14.8 ps (jitter guide) |
| logic_bench, failed cases of the logic bench (0) | 0 of 42 | | | logic bench against the model's parameters of all three corners, CI run |
| logic_reset, unknown output bits after reset (0) | 0 | | | reset test in Icarus, inside the logic bench, CI run |
| flow rows and logic_power | not built | | | |


The loop bench runs the product's top-level logic (`hunker_tick_logic`) in d_cosim, in manual mode through the reset values of its registers, with every analog block on transistors at tt for 45 reference cycles from preset codes and a 300 ps start error. At ss_hot and ff_cold it takes the specification's two-run form: a settling run of 48 cycles with a behavioural DCO and divider fitted to the corner's readings around the transistor TDC and the logic, and beside it a short run of 11 cycles with every block on transistors, started in lock at the preset code and 1.75 TDC steps from zero error. The loop guide (`doc/blocks/loop.md`) holds the definitions and the per-run tables. The closed loop peaks by 2.3 to 3.2 dB near 1 MHz in the model with the product's gains, which no row judges (model guide, Results).

![Lock transient at tt, loop bench, schematic, whole transistor run of 45 cycles in the CI run on commit 2190bfc](doc/img/lock_tt.png)

![Phase noise by source at tt, estimate from the schematic](doc/img/phase_noise_tt.png)

The rows not met yet, and every part of the specification not built yet, are listed in `signoff/pending`, which CI prints.

## Set-up and use

On a fresh machine with the tools listed below, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | Creates the Python environment and runs the main job, the closed loop on transistors at the typical corner with the product's logic (2180 s of CPU in the CI run named above) |
| `make test` | Creates the Python environment and runs the pytest suite beside `signoff run signoff/hunker_tick.toml` whole; it fails unless signoff's last line is SIGNOFF PASS or SIGNOFF OPEN |

`.ci/run` installs what it uses (apt and pip packages), checks the tools that come with the machine and calls `make test`, logging its wall time. Other targets run single benches or longer sweeps whose results are recorded in the block guides (see `make help`): `make model-parameters` runs the model bench at the three corners and writes the model's parameter files, `make jitter` runs the jitter estimate at tt, `make synth-estimate` runs the logic's synthesis timing estimate at the slow and fast corners, and `make crossings` runs the block benches at the crossings of the specification's ranges.

## CI time

CI runs the pytest suite beside `signoff run` at eight jobs at once, then the two planted faults. signoff starts the jobs in the order of the limits file's rows, which puts the loop and model benches first, and every bench and ngspice run takes one thread. The table gives each job's CPU time in the CI run named above, on a clean clone with nothing else running on the machine (the loop, model and logic benches print `cpu_s`, the decks log ngspice's analysis time).

| Job | CPU (s), tt / ss_hot / ff_cold | Minutes from the start of signoff |
|---|---|---|
| pytest suite | 206 s of wall time in all | 0 to 4, beside signoff |
| loop, whole run at tt | 1828 in all, of which the 45-cycle run 1546 (34.4 s a reference cycle) | 0 to 35 |
| loop, two-run form | ss_hot 925 in all (settling run 199, short run 447); ff_cold 2101 in all (settling run 605, short run 1129) | 0 to 16, 0 to 30 |
| model, with the jitter estimate at tt | 1380 / 1174 / 1322 | 0 to 17, 0 to 15, 3 to 19 |
| divider | 181 / 164 / 187 | 0 to 3 |
| characterizer, 8 frames a reading | 955 / 936 / 735 | 3 to 19, 3 to 19, 15 to 27 |
| lines, 24 mismatch samples at tt | 476 in all (20 s a sample) | 16 to 20 |
| dco | 265 / 233 / 324 | 20 to 26 |
| logic, 42 cases and the reset test | 346 | 20 to 26 |
| planted faults: the logic fault, and the model bench at three corners on the replica without its wire loads | logic 359; model 1130 / 973 / 1052 | 35 to 44 |

The whole run took 2666 s (44 minutes) of wall time on 8 cores, signoff's spec group 2113 s and its faults 534 s, with the loop bench at tt ending alone at minute 35. The plan budgets the whole CI at 12 minutes of wall time on a quiet machine with the layout and the flow in (plan, CPU time), which this machine misses by far before either is added, so the row ci_time stays in the pending list with these figures.

## Sign-off

The project is judged by `signoff` (read `signoff help`), a tool the project needs on PATH. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list `signoff/pending`, so the IP is not signed off yet. The configuration is `signoff/hunker_tick.toml`, and the specification's limits are copied unchanged into `signoff/hunker_tick.limits.toml` (and those of the drawn DCO core, which is not drawn yet, into `signoff/dco_core.limits.toml`).

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE d_cosim | every bench, one thread a run |
| Icarus Verilog 13 | the logic inside the transistor loop, the logic testbenches, the reset test and the cocotb logic bench |
| Yosys with read_slang | synthesis check of the top-level logic in the pytest suite |
| Yosys, OpenROAD and the sky130hd platform of OpenROAD-flow-scripts (`$FLOW_HOME`) | `make synth-estimate`, the logic's timing estimate at ss_100C_1v60 and ff_n40C_1v95 outside CI (logic guide, Timing estimate) |
| sky130A PDK under `$PDK_ROOT` | device models and standard cells |
| signoff | the sign-off |
| Python 3.11 with the packages in `requirements.txt` (numpy, scipy, control, matplotlib, pytest, cocotb) | bench scripts, the loop model, post-processing and tests |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits with the reason for each size |
| `rtl/` | synthesisable SystemVerilog of the logic, top `hunker_tick_logic` |
| `model/` | the sampled z-domain loop model, its parameter measurement and the jitter estimate |
| `benches/` | ngspice decks, the loop, model, logic and jitter bench scripts, and configurations for runs outside CI; `benches/dev/` holds development decks that CI does not run |
| `hunker_tick/` | bench drivers and measurement code |
| `tests/` | pytest known-answer tests, the logic bench's cocotb cases (`tests/logic/`), the planted faults (`tests/faults/`) and the test inputs (`tests/cases/`) |
| `doc/` | block guides, design failures, the design review table and the plots |
| `signoff/` | sign-off configuration, locked limits and the pending list |
