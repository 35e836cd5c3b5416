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

After reset the logic waits for the bias, finds the band with the divider at 8, reads the DCO gain at two codes around the predicted lock code, presets the filter and closes the loop. The characterizer reads the TDC step in the background from the end of the bias wait and hands each good reading to the filter without a glitch. A reading out of range or a calibration that fails freezes the normalisation at NORM_TYP and sets STATUS.fallback. The APB3 register block runs on the bus's own reset (`presetn`) and answers every transfer without wait states, also while `rst_n` holds the PLL in reset, so firmware can read STATUS and write RATIO before it releases the PLL. The bus is clocked by ref_clk, which must be running. The logic guide (`doc/blocks/logic.md`) holds the ports, registers and sequence.

## Results

Each figure names its run and says whether it comes from the schematic (hand-written transistor netlists, no layout yet) or the model. "CI run" is the whole `.ci/run` (the pytest suite beside `signoff run signoff/hunker_tick.toml`) on a clean clone of this project at commit 56116d4 with an empty HOME on 23 December 2026, on a machine with nothing else running, whose figures signoff judged. The pytest suite passed (450 tests), and signoff's last line was SIGNOFF OPEN: every failure stood on the pending list, and both planted faults were caught. The commits after it share one CPU-time function between the benches and change documents only. The block guides in `doc/` hold the full tables. Limits are the specification's.

| Row of the specification (limit) | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| band_low_edge, lowest frequency of the band set (≤ 875 MHz) | 529.2 | 422.9 | 666.0 | dco bench, schematic, CI run |
| band_high_edge, highest frequency of the band set (≥ 1125 MHz) | 2031.4 | 1618.3 | 2529.2 | dco bench, schematic, CI run |
| band_overlap, least overlap of neighbouring bands (≥ 10%) | 91.3 | 86.4 | 94.6 | dco bench, schematic, CI run |
| line_match, replica against TDC line, worst of 24 mismatch samples (≤ 4%) | 1.02 | | | lines bench, schematic, CI run |
| dsm_reading, delta-sigma reading of 32 stages against the direct delay (≤ 5%) | 0.75 | 1.40 | 2.20 | characterizer bench, schematic, 8 frames a reading with the end residue, CI run |
| divider_margin, highest input frequency at every ratio 14 to 18 (≥ 1.3 GHz) | 2.73 | 2.08 | 3.48 | divider bench, schematic, CI run |
| lock_typical and lock_corners, reference cycles in lock at the end (≥ 32) | 40 of 48 (settling run, 289.4 ps at the first filtered sample) | 39 of 48 (settling run, 292.3 ps) | 38 of 48 (settling run, 302.4 ps) | loop bench, settling run of the two-run form with the TDC and the logic on transistors, CI run |
| the same on the whole transistor run of 45 cycles | 36 of 45 (290.9 ps; 6.54 mW, 49.97%) | | | `make loop` on commit 89d0f33, schematic, loop guide (Results) |
| short transistor run of the two-run form, correlation of the code's move with the filter's response (negative) | −0.95 (start 68.3 ps) | −0.88 (start 89.4 ps) | −0.79 (start 52.0 ps) | loop bench, schematic, CI run |
| power, supply power in lock at 1.0 GHz (≤ 20 mW, at tt) | 6.53 (short run) | 5.64 (short run) | 8.00 (short run) | loop bench, schematic, CI run |
| clock_duty, duty at the serializer clock root (45% to 55%) | 50.01 (short run) | 48.30 (short run) | 50.54 (short run) | loop bench, schematic, CI run |
| model_agreement, model against transistors on the phase step (≤ 20%) | 7.5 | 17.5 | 6.4 | loop bench, model against the settling run, CI run; 13.6 against the whole run at tt (`make loop` on commit 89d0f33) |
| tracking_bw_low and tracking_bw_high, bandwidth with tracking on (2.0 to 4.0 MHz) | 2.36 to 3.02 | 2.14 to 3.48 | 2.17 to 3.11 | model bench, model on the block measurements it made on the schematic at the corner, the worst over 64 divider start phases and both temperature ends, CI run; the bandwidth fit runs without the DCO's phase noise |
| fallback_pm, phase margin in fallback (≥ 40°) | 51.5 | 49.0 | 51.6 | model bench, as above, CI run |
| fine_headroom, ramp -40 to 125 °C and back with bands frozen (≥ 15%) | 39.1 | 37.3 | 33.0 | model bench, as above, with the DCO's seeded phase noise, CI run |
| lock_time_stretch, cold start to lock (stretch, ≤ 15 µs) | at least 80.9 (2 of 12 starts miss LOCKED) | 52.2 | at least 80.9 (7 of 12 miss) | model bench, as above, with the DCO's seeded phase noise sized from the jitter estimate, CI run; without the noise 16.7, 16.9 and 16.6 on earlier parameter files (model guide, Earlier results; note on the lock detector under the DCO's noise) |
| jitter, 10 kHz to 31.25 MHz (≤ 14 ps rms, stretch ≤ 11 ps) | 90.0 (estimate) | | | model bench at tt, estimate from the schematic, CI run; three design attempts on the starving path reached 14.8 ps (jitter guide) |
| logic_bench, failed cases of the logic bench (0) | 0 of 44 | | | logic bench against the model's parameters of all three corners, CI run |
| logic_reset, unknown output bits after reset (0) | 0 | | | reset test in Icarus, inside the logic bench, CI run |
| flow rows and logic_power | not built | | | |

Against the previous CI run (commit 7e4e234, same host) these figures moved:

| Figure | Move | Cause |
|---|---|---|
| lock, model_agreement, power and duty at tt | 36 → 40 cycles, 13.6% → 7.5%, 6.54 → 6.53 mW, 49.95% → 50.01% | CI now takes the two-run form at tt, so lock and agreement come from the settling run and power and duty from the short run; the whole run gives its old figures under `make loop` |
| short run at ff_cold | start 41.0 → 52.0 ps, correlation −0.72 → −0.79 | the short runs find their operating point by source stepping in place of gmin stepping, which starts the ring from another state |
| dsm_reading at tt | 1.07% → 0.75% | the characterizer's shorter comb on the replica line changes the time steps, within the 0.7-point scatter that the characterizer guide gives for the time-step sequence |
| tracking_bw_high at tt and ss_hot | 2.97 → 3.02 and 3.36 → 3.48 MHz | the model bench now reads the bands near the targets in new windows, and a two-period reading scatters by up to 1%, which moved the local DCO gain at the lock code (model guide, Results) |
| lock_time_stretch | misses 3 → 2 at tt and 9 → 7 at ff_cold, 45.4 → 52.2 µs at ss_hot | where each noisy start's search ends, with the new readings |
| jitter | 90.2 → 90.0 ps | the loop locks at code 507 in place of 508 on the new readings |
| logic_bench | 42 → 44 cases | two cases for the bus during the PLL's reset |

The other rows moved by less than 1% of their value.


The loop bench runs the product's top-level logic (`hunker_tick_logic`) in d_cosim, in manual mode through the reset values of its registers. In CI it takes the specification's two-run form at every corner: a settling run of 48 cycles from preset codes and a 300 ps start error, with a behavioural DCO and divider fitted to the corner's readings around the transistor TDC and the logic, and beside it a short run of 11 cycles with every analog block on transistors, started in lock at the preset code and 1.75 TDC steps from zero error. `make loop` runs the whole loop on transistors at tt for 45 reference cycles from the same start, which took over half of CI's loop CPU and three recorded attempts could not make cheap enough (loop guide, Attempts at the cost a cycle). The loop guide (`doc/blocks/loop.md`) holds the definitions and the per-run tables. The closed loop peaks by 2.3 to 3.2 dB near 1 MHz in the model with the product's gains, which no row judges (model guide, Results).

![Lock transient at tt, whole transistor run of 45 cycles, schematic, from the CI run on commit 2190bfc, when CI still ran the whole run at tt](doc/img/lock_tt.png)

![Phase noise by source at tt, estimate from the schematic](doc/img/phase_noise_tt.png)

The rows not met yet, and every part of the specification not built yet, are listed in `signoff/pending`, which CI prints.

## Set-up and use

On a fresh machine with the tools listed below, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | Creates the Python environment and runs the main job, the whole closed loop on transistors at the typical corner with the product's logic for 45 reference cycles (about 1900 s of CPU on the developers' host) |
| `make test` | Creates the Python environment and runs the pytest suite beside `signoff run signoff/hunker_tick.toml` whole; it fails unless signoff's last line is SIGNOFF PASS or SIGNOFF OPEN |

`.ci/run` installs what it uses (apt and pip packages), checks the tools that come with the machine and calls `make test`, logging its wall time. Other targets run single benches or longer sweeps whose results are recorded in the block guides (see `make help`): `make model-parameters` runs the model bench at the three corners and writes the model's parameter files, `make jitter` runs the jitter estimate at tt, `make band-scan` reads every band at mid-code against a band law at one corner, `make synth-estimate` runs the logic's synthesis timing estimate at the slow and fast corners, and `make crossings` runs the block benches at the crossings of the specification's ranges.

## CI time

CI runs the pytest suite beside `signoff run` on three quarters of the cores (six jobs on eight), then the two planted faults. signoff starts the jobs in the order of the limits file's rows, which puts the loop and model benches first, and every bench and ngspice run takes one thread. Every bench's time-out is at least seven times its CPU in a quiet CI run here, because a host of this kind 2.2 times slower takes two to three times a bench's CPU in wall time under CI's load.

The table gives each job's CPU in the CI run named above (the loop, model and logic benches print `cpu_s`, the decks log ngspice's analysis time), and the CPU of the bench at commit 9ea58eb and at this design measured side by side on the same host, both at once and one corner at a time, as the block guides record them.

| Job | CI run, tt / ss_hot / ff_cold (s) | Side by side, 9ea58eb → this design (s) | Ratio |
|---|---|---|---|
| loop, two-run form at every corner | 892 / 889 / 1730 | tt 2048 → 1030 (whole run → two-run form), ss_hot 798 → 825, ff_cold 1716 → 1604 | 0.50 / 1.03 / 0.93 |
| model, with the jitter estimate at tt | 857 / 680 / 817 | 1121 → 869, 1134 → 772, 1135 → 835 | 0.77 / 0.68 / 0.74 |
| characterizer, 8 frames a reading | 386 / 440 / 612 | 467 → 411, 473 → 433, 641 → 555 | 0.88 / 0.91 / 0.87 |
| dco | 281 / 246 / 357 | bench unchanged | 1 |
| divider | 132 / 133 / 140 | 68 → 71, 60 → 58, 68 → 65 | 1.04 / 0.97 / 0.95 |
| lines, 24 mismatch samples at tt | 465 in all | bench unchanged | 1 |
| logic, 44 cases and the reset test | 395 | 416 → 422 | 1.02 |
| planted faults: the logic fault, and the model bench at three corners on the replica without its wire loads | logic 406; model 929 / 699 / 864 | as the logic and model benches | |
| pytest suite | 131 s of wall time, beside signoff | | |

The whole run took 1932 s (32 minutes) of wall time on 8 cores, signoff's spec group 1420 s and its faults 493 s. Weighted by this run's CPU, the side-by-side ratios put the whole CI at 0.81 of the CPU of commit 9ea58eb and the transistor loop at tt at 0.50 of its own, against the plan's 0.55 and 0.60, so the row ci_time stays on the pending list.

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
