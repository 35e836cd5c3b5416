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

Each figure names its run and says whether it comes from the schematic (hand-written transistor netlists, no layout yet) or the model. "CI run" is the whole `signoff run signoff/hunker_tick.toml` on a clean clone of this project on 20 December 2026, whose figures signoff judged; the block guides in `doc/` hold the full tables. Limits are the specification's.

| Row of the specification (limit) | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| band_low_edge, lowest frequency of the band set (≤ 875 MHz) | 529.1 | 423.1 | 665.3 | dco bench, schematic, CI run (ff_cold from the previous CI run, see below) |
| band_high_edge, highest frequency of the band set (≥ 1125 MHz) | 2031.3 | 1618.4 | 2529.3 | dco bench, schematic, as above |
| band_overlap, least overlap of neighbouring bands (≥ 10%) | 91.3 | 86.4 | 94.7 | dco bench, schematic, as above |
| line_match, replica against TDC line, worst of 24 mismatch samples (≤ 4%) | 1.02 | | | lines bench, schematic, CI run |
| dsm_reading, delta-sigma reading of 32 stages against the direct delay (≤ 5%) | 0.55 | 1.28 | 0.39 | characterizer bench, schematic, 16 frames a reading with the end residue, CI run |
| divider_margin, highest input frequency at every ratio 14 to 18 (≥ 1.3 GHz) | 2.73 | 2.08 | 3.48 | divider bench, schematic, CI run |
| lock_typical and lock_corners, reference cycles in lock at the end (≥ 32) | 44 (whole transistor run, 296.6 ps at the first filtered sample) | no figure: the short run failed its sign check | no figure: the run had not ended when this was written | loop bench, schematic, CI run (tt the whole transistor run, the others the two-run form) |
| power, supply power in lock at 1.0 GHz (≤ 20 mW, at tt) | 6.53 (short run from the preset, outside CI; the earlier logic's whole run gave 6.62) | | | loop bench, whole transistor run at tt, CI run |
| clock_duty, duty at the serializer clock root (45% to 55%) | 49.98 (short run from the preset, outside CI) | no figure | no figure | loop bench, CI run, as above |
| model_agreement, model against transistors on the phase step (≤ 20%) | no figure yet | 25.5 (settling run judged from its table, outside CI) | no figure | loop bench |
| tracking_bw_low and tracking_bw_high, bandwidth with tracking on (2.0 to 4.0 MHz) | 2.39 to 2.96 | no figure | no figure | model on the parameters measured at tt (`make model-parameters`, then `python -m model.figures`), not in CI |
| fallback_pm, phase margin in fallback (≥ 40°) | 51.5 | no figure | no figure | model, as above |
| fine_headroom, ramp -40 to 125 °C and back with bands frozen (≥ 15%) | 39.6 | no figure | no figure | model, as above |
| lock_time_stretch, cold start to lock (stretch, ≤ 15 µs) | 16.7 | no figure | no figure | model, as above |
| jitter, 10 kHz to 31.25 MHz (≤ 14 ps rms, stretch ≤ 11 ps) | 83.6 (estimate) | | | jitter estimate from the schematic (`make jitter`); three design attempts on the starving path reached 14.8 ps (jitter guide) |
| logic_bench, failed cases of the logic bench (0) | 12 of 26 | | | logic bench, CI run; the 12 cases need the model's parameter files of ss_hot and ff_cold, which do not exist yet |
| logic_reset, unknown output bits after reset (0) | 0 | | | reset test in Icarus, inside the logic bench |
| flow rows and logic_power | not built | | | |

The dco bench at ff_cold ran past its 60-minute time-out in the CI run above, after 75 of its 79 transients, so its ff_cold figures are those of the previous CI run on the same DCO netlists; the bench now has 90 minutes.

The loop bench runs the product's top-level logic (`hunker_tick_logic`) in d_cosim, in manual mode through the reset values of its registers, with every analog block on transistors at tt for 53 reference cycles from preset codes and a 300 ps start error. At ss_hot and ff_cold it takes the specification's two-run form: a settling run of 56 cycles with a behavioural DCO and divider fitted to the corner's readings around the transistor TDC, characterizer and logic, and a short run of 11 cycles on transistors alone started in lock. The loop guide (`doc/blocks/loop.md`) holds the definitions and the per-run tables.

![Lock transient at tt, loop bench, schematic, whole transistor run of the CI run](doc/img/lock_tt.png)

![Phase noise by source at tt, estimate from the schematic](doc/img/phase_noise_tt.png)

The rows not met yet, and every part of the specification not built yet, are listed in `signoff/pending`, which CI prints. The model bench and the jitter estimate run outside CI for now, because their block measurements take 42 minutes and 20 minutes of one core at tt (see CI time below), so the model rows are judged from their own runs and stand pending in CI.

## Set-up and use

On a fresh machine with the tools listed below, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | Creates the Python environment and runs the main job, the closed loop on transistors at the typical corner with the product's logic (about 40 minutes of one core) |
| `make test` | Creates the Python environment, runs the pytest suite and then `signoff run signoff/hunker_tick.toml` whole; it fails unless signoff's last line is SIGNOFF PASS or SIGNOFF OPEN |

`.ci/run` installs what it uses (apt and pip packages), checks the tools that come with the machine and calls `make test`, logging its wall time. Other targets run single benches or longer sweeps whose results are recorded in the block guides (see `make help`): `make model-parameters` runs the model bench at the three corners and writes the model's parameter files, `make jitter` runs the jitter estimate at tt, and `make crossings` runs the block benches at the crossings of the specification's ranges.

## CI time

CI runs the pytest suite and then every bench of `signoff/hunker_tick.toml` at every corner, eight jobs at once. signoff starts the jobs in the order of the rows in the limits file, so the loop bench starts only after the dco, characterizer and lines jobs have taken their slots. Each bench logs its CPU time (the loop, logic and characterizer benches print `cpu_s`, the decks log ngspice's analysis time). The table gives the CPU time of each job in the verification run named below, with every other job beside it, and the time alone where a quieter run measured it.

| Job | CPU in the CI run (s), tt / ss_hot / ff_cold | Alone, from a quieter run (minutes of one core) |
|---|---|---|
| pytest suite | 89 s of wall time in all | about 2 |
| dco | 2329 / 2218 / over 3600 (stopped by its 60-minute time-out after 75 of 79 transients) | about 12 a corner |
| divider | 402 / 613 / 549 | about 4 a corner |
| lines, 24 mismatch samples at tt | 3121 in all | about 17 |
| characterizer, 16 frames a reading | 3078 / 3087 / 3781 | 16 to 20 a corner |
| loop, whole run at tt | loop run 3877 (73.1 s a reference cycle), with the readings and the model comparison beside it | about 35 to 40 (the earlier 46-cycle run took 31 to 34) |
| loop, two-run form at ss_hot and ff_cold | ss_hot: settling run 933, short run 904; ff_cold: settling run over 2250 (not ended when this was written) | about 15 a corner |
| logic | 55 | about 1 |
| model bench (outside CI) | | about 42 at tt on a loaded machine; over 75 at ss_hot and ff_cold |

The whole CI run took over 90 minutes (the loop bench at tt and ff_cold had not ended after 90 minutes when this was written) on 8 cores, over the plan's 75 minutes and under CI's ceiling of 120. Every job in it ran two to three times slower than alone, because eight ngspice runs at once share the machine's cores, and signoff starts the loop bench, the longest job, only after the dco, characterizer and lines jobs. The plan's ways to shorten it stand open in the pending list (row ci_time).

## Sign-off

The project is judged by `signoff` (read `signoff help`), a tool the project needs on PATH. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list `signoff/pending`, so the IP is not signed off yet. The configuration is `signoff/hunker_tick.toml`, and the specification's limits are copied unchanged into `signoff/hunker_tick.limits.toml` (and those of the drawn DCO core, which is not drawn yet, into `signoff/dco_core.limits.toml`).

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE d_cosim | every bench, one thread a run |
| Icarus Verilog 13 | the logic inside the transistor loop, the logic testbenches, the reset test and the cocotb logic bench |
| Yosys with read_slang | synthesis check of the top-level logic in the pytest suite |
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
