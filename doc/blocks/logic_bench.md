# Logic bench

The logic bench closes every loop of the top-level logic, `hunker_tick_logic`, around the sampled model of the analog blocks. cocotb 2.1 drives the RTL in Icarus cycle by cycle, and each reference cycle the model's DCO, TDC and characterizer (`model/plant.py`) answer the logic's band, fine code, divider ratio, dither and characterizer controls. The model takes its parameters from the committed case files `tests/cases/model_<corner>.json`, which the model bench writes from block simulations at that corner. Every case checks its own result against what the model predicts, so the bench needs no stored answers.

## How the loops are closed

The bench top `tests/logic/logic_bench_top.sv` holds the logic and generates the 62.5 MHz reference. Just after each falling edge of ref_clk it wakes the Python side, which reads all of the logic's outputs at once and runs the plant for one reference period.

| Block | Model | What the bench does with it |
|---|---|---|
| DCO | `Dco(params, temperature).frequency(band, code)` | Frequency of the band and fine code that the logic drives after the falling edge, held until the next one |
| Divider | `Divider(ratio)` | Counts DCO cycles at the logic's divide ratio. The bench puts a rising edge where its phase crosses a multiple of the ratio and a falling edge half a ratio later, and the bench top places them to the picosecond |
| TDC | `Tdc(params, temperature)` | Count of ones for the lead of the divided edge over the reference edge, with the dither code that the logic set, presented 1 ns after the rising edge |
| Characterizer | `Characterizer(params, temperature).step(tap, cal_omit, int_reset)` | One step a reference cycle with the controls driven since the last rising edge. chr_bit changes just after the falling edge |

The divided edge that the TDC sees is the last rising edge before the sampling moment while div_clk is still high, and otherwise the next one, as in the flash TDC whose line is reset by the falling edge. A reference jump stretches one low phase of ref_clk. The temperature is the corner's own: 25 °C at tt, 125 °C at ss_hot and −40 °C at ff_cold.

The bench judges lock from the plant, not only from the logic's `locked` output. A cycle is in lock when exactly one divided edge falls within half a period of the reference edge and the lead, read without dither, lies within 2 TDC steps of the zero-code skew.

Registers are written and read over APB3 by the bench, with the signals driven just after a falling edge and pslverr and prdata sampled 6 ns into the access phase.

## Running the bench

You run it through signoff, which gives it its run folder:

    signoff sim signoff/hunker_tick.toml logic

or directly, which writes into `build/logic`:

    .venv/bin/python benches/logic_bench.py

The script first runs the Icarus reset test of the logic (`hunker_tick/reset_test.py`). It then compiles `rtl/` with the bench top twice, with the product's 8192 frames a characterizer reading and with 1024 frames, and runs the cases as two simulations side by side, each a process of its own:

| Group | Cocotb tests | Build |
|---|---|---|
| restart | restart_timing and ratio_write_bias_wait at the three corners | 8192 frames |
| others | every other test, then the fallback cases | 8192 frames, then 1024 frames |

The second group takes every test that the first does not name, so a new test always runs. Each group writes its results to a file of its own (`cases_restart.jsonl`, `cases_others.jsonl`), and the script merges them and judges the merged list against the bench's list of cases, so a case missing from both files or present in both fails the bench. Each case prints its result as it finishes, and each group prints its CPU time, the share of it spent in its cases and its wall time. The two groups take about the same CPU, so the bench's wall time is about half its CPU time when two cores are free (see CPU and wall time under Results). At the end the script prints these figures:

| Figure | Meaning |
|---|---|
| failures | cases that failed a check (the specification's logic_bench row, at most 0) |
| reset_unknowns | unknown output bits after reset in the Icarus reset test (the logic_reset row, 0) |
| cases | cases run |
| cpu_s | CPU time of the whole bench: the script, the reset test, both builds and both groups' simulations |

A case that fails stays counted. A case that cannot run, because a parameter file is missing or its simulation stops, is counted as failed and named in the log. A case that does not report at all, a garbled result and a missing reset test make the script exit non-zero with no figure. The option `--only REGEX` runs the cocotb tests whose names match, and `--cases DIR` takes the parameter files from `DIR/tests/cases`, both for development only.

## Cases

| Case | What it does | What it checks | Review |
|---|---|---|---|
| cold_start_CORNER_nN | Reset at tt, ss_hot and ff_cold, then RATIO = 14, 16 or 18 | LOCKED within 2500 cycles, the band whose mid code the model puts nearest N f_ref (or its neighbour when one count of the 128-cycle comparison cannot tell them apart), the preset within 0.7% of f of the target on the model's curve, the inverse gain within 2% of the model's chord between the two codes that the logic counted, 64 cycles in lock by the plant, STATUS.provisional set, no fallback, and STATUS.band_search_failed and gain_read_failed clear. Prints the lock time | R4, R18, R23 |
| band_search_window_phase | Eight starts at tt and N = 16 with the divider's phase at reset stepped by 1/8 of a period | The same band at every phase, the predicted band, and a lock code within 10% of mid-range | R1 |
| gain_bowed_curve | A known DCO whose gain a code falls from 1.45 to 0.55 of its mean across the range, with neighbouring bands 20% of the fine range apart and the target at 45% of the range, three divider phases | The inverse gain within 2% of the known chord (the derivative at the middle of the two counted codes), and within 8% of the local gain at the lock code. The case prints what a chord of 20% and 80% would read | R2, R9 |
| normalisation_swap | ss_hot, N = 16, C_int starting at vdd. Runs in lock until the first reading lands and replaces NORM_TYP | Every code step in lock stays within the filter's response to the errors of the four cycles before it, with the larger of the two normalisations, and LOCKED stays high | R15 |
| integrator_start_vdd | The same reading | The step ratio within 1% of the replica's stage over T_ref, no fallback or flag | R6 |
| ratio_16_to_18, ratio_16_to_14, ratio_14_to_18 | RATIO writes in lock after that reading, the second from a relock at N = 16 | LOCKED cleared, relock with the checks of a cold start at the new N, the tracked step ratio kept and STATUS.provisional clear | S3, R15 |
| replica_too_fast, replica_too_slow | tt, a replica stage of 10 ps or 100 ps, outside 15 ps to 90 ps | STATUS.fallback and reading_out_of_range, the filter on NORM_TYP, the fallback output high and LOCKED high throughout | Specification |
| calibration_stuck_0, calibration_stuck_1 | tt, chr_bit held at 0 or at 1 | STATUS.fallback and calibration_failed, NORM_TYP in use, lock held | Specification |
| integrator_start_0v | ff_cold, C_int starting at 0 V | The first reading within 1% of the replica's stage, no false fallback | R6 |
| lock_loss_phase_jump | tt, the reference jumps by half a period in lock | LOCKED cleared within 64 cycles, then LOCKED again within 2500 cycles in the same band with no band search, and 64 cycles in lock. Prints both times | R24 |
| lock_loss_frequency_step | tt, every DCO frequency steps down by 25%, beyond the fine range | LOCKED cleared, the pull-in given up for a new search, and a relock in another band with the checks of a cold start. Prints when the search began and the relock time | R24 |
| pull_in_band_step_up, pull_in_band_step_down | tt, N = 16, every DCO frequency moves by one band step up or down as the sequencer restores N after the gain reading | LOCKED within 2500 cycles with no new band search, then 64 cycles in lock by the plant | R4 |
| refused_writes | RATIO 13, 19 and 0, NORM_TYP 982 and 5899, writes to READOUT, READOUT_NORM and 0x40, a read of 0x40 | pslverr, STATUS.write_refused set and kept through an accepted write, cleared by writing 1, RATIO and NORM_TYP unchanged, and the legal limits 983 and 5898 accepted | |
| bus_reset_reads | tt, lock at N = 16, a write of MANUAL and a refused write of RATIO = 19 to set STATUS.write_refused. Then an rst_n pulse of 8 cycles for each register and each of 13 timings, with a read of that register issued 0 to 12 cycles after the assertion (four cycles after the release at most), and one more pulse a timing with a write of RATIO = 19. The PLL relocks before each STATUS read | No wait state in any of the 143 transfers. CTRL, RATIO, NORM_TYP, GAINS, WINDOWS, MANUAL_NORM at their reset values and MANUAL as written, STATUS with provisional and write_refused set and lock clear, its state RESET and then BIAS_WAIT from the third rising edge after the release, READOUT and READOUT_NORM at the PLL's reset values. pslverr on the RATIO writes only, and RATIO still 16 at the end | R35 |
| bus_reset_ratio_write | tt, lock at N = 16, then for each of 13 timings an rst_n pulse of 8 cycles from lock with a write of RATIO issued 0 to 12 cycles after the assertion, 14 and 16 in turn so that each write differs from the N in use | No wait state and no pslverr, the band search the same number of cycles after the release as after power-on (the bias wait whole), and LOCKED at the written N in the model's band with the lock code steady and RATIO reading the written N | R29, R35 |
| restart_timing_CORNER | A start at N = 16 at the corner's parameters, whose window ends and done pulses are read inside the logic. Then a start for each of 68 timings, with a write of RATIO = 18 accepted in one of the last six cycles of a count window or the cycle after it (seven search windows, two gain windows), or within two cycles of the search's or the gain reading's done pulse | Every timing LOCKED at N = 18 in the model's band (or its runner-up within one count) with the mean lock code within 10% of mid-range | R22 |
| ratio_write_bias_wait_CORNER | A write of RATIO = 18 begun in each cycle from the release of reset to the end of the bias wait (33 timings), at each corner's parameters | The band search starts in the same cycle as in a start without the write, and the loop locks at N = 18 in the model's band | R29 |
| target_out_of_reach_CORNER_fast, _slow | At each corner's parameters, every band scaled so that band 31 at code 0 runs 5% above the target of N = 16, or band 0 at code 1023 5% below it | STATUS.band_search_failed set, the sequencer in SEARCH_FAILED for 1000 cycles with the end band, the end code and the divider at N, LOCKED low. With the bands back in reach, a RATIO write relocks with the checks of a cold start and clears the flag | R23 |
| gain_read_reversed | tt, a DCO whose fine code is wired backwards | STATUS.gain_read_failed set and band_search_failed clear after the gain reading | R23 |
| noise_hold_CORNER | The corner's parameters with the DCO's seeded phase noise at −79 dBc/Hz at 1 MHz (6 dB above the level at which the jitter meets 14 ps), lock at N = 16, then 62 500 cycles (1 ms) | LOCKED high and no band search in every cycle. Prints the phase error, the cycles that the plant judges outside two steps, and how often a rule of 4 such cycles in 16 (the former rule, applied to the plant's judgement rather than the logic's decoded error) would have dropped lock | R24 |

The fallback cases (replica and calibration) use the test setting FRAMES_LOG2 = 10, 1024 frames a reading, and say so in their result. Their flags and the fallback do not depend on the reading's length, and a reading of the product's length costs about 50 s of CPU here. The cases whose figures come from a good reading, normalisation_swap, integrator_start_vdd and integrator_start_0v, refuse to run on any build but the product's 8192 frames. C_int is started at 0 V or vdd as a charge of vdd/2 over the step of one count in the characterizer bench's results (49.8 mV at tt, 40.3 mV at ss_hot, 64.1 mV at ff_cold).

## Planted fault

`tests/faults/logic_band_compare.patch` swaps the last comparison of the band search, so that it keeps the neighbouring band when that lies farther from the target. The loop still locks, on a fine code that sits up to a band step off centre, and the cold starts, the window-phase case and the restart timings report the wrong band.

## Results

The model bench wrote the parameter files of all three corners (`tests/cases/model_tt.json`, `model_ss_hot.json` and `model_ff_cold.json`, from `signoff sim benches/model_runs.toml model --corner X`, schematic block measurements, collected by `python -m model.generate`). The whole bench was run with `signoff sim signoff/hunker_tick.toml logic` on commit 9349e24, the RTL and bench of this guide. All 44 cases passed (`logic.failures` 0) and the reset test gave 0 unknown output bits. The figures below come from the model (the RTL in Icarus against the model's plant), not from transistors.

| Case | Result | Figures | CPU (s) |
|---|---|---|---|
| cold_start_tt_n14 | pass | locked in 16.48 us, band 20 (model 20), preset 522 (+0.34% of f), inverse gain -0.00% from the model | 0.7 |
| cold_start_tt_n16 | pass | locked in 17.87 us, band 15 (model 15), preset 517 (+0.35% of f), inverse gain -0.08% from the model | 0.7 |
| cold_start_tt_n18 | pass | locked in 18.10 us, band 11 (model 11), preset 503 (+0.36% of f), inverse gain -0.07% from the model | 0.8 |
| cold_start_ss_hot_n14 | pass | locked in 18.11 us, band 12 (model 12), preset 494 (+0.43% of f), inverse gain -0.01% from the model | 0.7 |
| cold_start_ss_hot_n16 | pass | locked in 16.80 us, band 9 (model 9), preset 581 (+0.51% of f), inverse gain +0.04% from the model | 0.7 |
| cold_start_ss_hot_n18 | pass | locked in 16.88 us, band 6 (model 5), preset 594 (+0.48% of f), inverse gain +0.07% from the model | 0.8 |
| cold_start_ff_cold_n14 | pass | locked in 18.02 us, band 31 (model 31), preset 463 (+0.35% of f), inverse gain +0.10% from the model | 0.7 |
| cold_start_ff_cold_n16 | pass | locked in 16.75 us, band 25 (model 25), preset 498 (+0.29% of f), inverse gain +0.04% from the model | 0.7 |
| cold_start_ff_cold_n18 | pass | locked in 17.41 us, band 20 (model 20), preset 515 (+0.32% of f), inverse gain -0.02% from the model | 0.8 |
| band_search_window_phase | pass | bands [15, 15, 15, 15, 15, 15, 15, 15] over 8 divider phases | 5.0 |
| gain_bowed_curve | pass | phase 0.00: band 16, codes 228 and 638, inverse gain 9614, -0.05% from the known chord, -2.30% from the local gain at code 460, where a 20%/80% chord reads +4.50%; phase 0.33: band 16, codes 241 and 651, inverse gain 9757, +0.35% from the known chord, -0.84% from the local gain at code 460, where a 20%/80% chord reads +4.50%; phase 0.67: band 16, codes 241 and 651, inverse gain 9713, -0.10% from the known chord, -1.29% from the local gain at code 460, where a 20%/80% chord reads +4.50% | 2.1 |
| normalisation_swap | pass | readings of 8192 frames, as the product; step ratio 2621 before the reading, 3532 after it; largest code step in lock 0.73 of its bound, 0.73 around the swap | 46.4 |
| ratio_16_to_18 | pass | locked in 16.43 us, band 5 (model 5), preset 468 (+0.46% of f), inverse gain +0.04% from the model | 0.5 |
| ratio_16_to_14 | pass | locked in 16.27 us, band 12 (model 12), preset 494 (+0.43% of f), inverse gain +0.09% from the model | 0.8 |
| ratio_14_to_18 | pass | locked in 16.29 us, band 6 (model 5), preset 594 (+0.48% of f), inverse gain -0.21% from the model | 0.5 |
| replica_too_fast | pass | replica stage 10 ps; test setting: readings of 1024 frames (FRAMES_LOG2 = 10), the product reads 8192; STATUS 0x60f, step ratio 2621, NORM_TYP 2621 | 5.3 |
| replica_too_slow | pass | replica stage 100 ps; test setting: readings of 1024 frames (FRAMES_LOG2 = 10), the product reads 8192; STATUS 0x60f, step ratio 2621, NORM_TYP 2621 | 6.8 |
| calibration_stuck_0 | pass | test setting: readings of 1024 frames (FRAMES_LOG2 = 10), the product reads 8192; STATUS 0x61f, step ratio 2621, NORM_TYP 2621 | 6.5 |
| calibration_stuck_1 | pass | test setting: readings of 1024 frames (FRAMES_LOG2 = 10), the product reads 8192; STATUS 0x61f, step ratio 2621, NORM_TYP 2621 | 6.1 |
| integrator_start_0v | pass | readings of 8192 frames, as the product; step ratio 2148 against the replica's 2146.4 (+0.07%) | 39.9 |
| integrator_start_vdd | pass | step ratio 3532 against the replica's 3530.9 (+0.03%) | 0.0 |
| lock_loss_phase_jump | pass | lost after 4 cycles; locked again 2.78 us after the jump, without a band search | 0.5 |
| lock_loss_frequency_step | pass | lost after 6 cycles; locked in 23.07 us, band 6 (model 6), preset 476 (+0.40% of f), inverse gain +0.17% from the model; band search began 7.04 us after the step | 1.1 |
| pull_in_band_step_up | pass | DCO moved by +3.14% of f, one band step, as the loop closes; locked 14.48 us after the step | 0.9 |
| pull_in_band_step_down | pass | DCO moved by -3.14% of f, one band step, as the loop closes; locked 6.43 us after the step | 0.6 |
| refused_writes | pass | 8 refused writes, a refused read and 3 legal writes at and inside the limits | 0.1 |
| bus_reset_reads | pass | rst_n held 8 cycles; 143 transfers issued 0 to 12 cycles after its assertion, reads of all 10 registers and a refused write, 0 with wait states | 7.7 |
| bus_reset_ratio_write | pass | rst_n held 8 cycles from lock; RATIO = 14 and 16 written in turn 0 to 12 cycles after the assertion, band search [34] cycles after the release | 6.6 |
| restart_timing_tt | pass | 7 search windows and 2 gain windows, search done in cycle [497], gain done in [968]; 68 write timings, bands [11], lock code at worst -1.8% of the range from mid | 51.2 |
| restart_timing_ss_hot | pass | 7 search windows and 2 gain windows, search done in cycle [497], gain done in [968]; 68 write timings, bands [5, 6], lock code at worst +6.5% of the range from mid | 47.7 |
| restart_timing_ff_cold | pass | 7 search windows and 2 gain windows, search done in cycle [497], gain done in [968]; 68 write timings, bands [20], lock code at worst -0.4% of the range from mid | 48.7 |
| ratio_write_bias_wait_tt | pass | reset released in cycle 4, its synchroniser in cycle 5, RESET and BIAS_WAIT in cycles 4 to 37, band search from cycle 38; 33 write timings, band search 34 cycles after the release in each | 17.8 |
| ratio_write_bias_wait_ss_hot | pass | reset released in cycle 4, its synchroniser in cycle 5, RESET and BIAS_WAIT in cycles 4 to 37, band search from cycle 38; 33 write timings, band search 34 cycles after the release in each | 16.2 |
| ratio_write_bias_wait_ff_cold | pass | reset released in cycle 4, its synchroniser in cycle 5, RESET and BIAS_WAIT in cycles 4 to 37, band search from cycle 38; 33 write timings, band search 34 cycles after the release in each | 20.3 |
| target_out_of_reach_tt_fast | pass | every band scaled by 2.005, band 31 at code 0 +5.0% from the target; locked in 17.60 us, band 15 (model 15), preset 517 (+0.35% of f), inverse gain -0.01% from the model | 1.3 |
| target_out_of_reach_tt_slow | pass | every band scaled by 0.478, band 0 at code 1023 -5.0% from the target; locked in 17.62 us, band 15 (model 15), preset 517 (+0.35% of f), inverse gain -0.09% from the model | 0.9 |
| target_out_of_reach_ss_hot_fast | pass | every band scaled by 2.488, band 31 at code 0 +5.0% from the target; locked in 17.42 us, band 8 (model 9), preset 474 (+0.45% of f), inverse gain -0.10% from the model | 0.9 |
| target_out_of_reach_ss_hot_slow | pass | every band scaled by 0.597, band 0 at code 1023 -5.0% from the target; locked in 16.38 us, band 8 (model 9), preset 474 (+0.45% of f), inverse gain -0.05% from the model | 0.9 |
| target_out_of_reach_ff_cold_fast | pass | every band scaled by 1.581, band 31 at code 0 +5.0% from the target; locked in 17.62 us, band 26 (model 25), preset 541 (+0.32% of f), inverse gain +0.06% from the model | 0.9 |
| target_out_of_reach_ff_cold_slow | pass | every band scaled by 0.383, band 0 at code 1023 -5.0% from the target; locked in 17.36 us, band 25 (model 25), preset 498 (+0.29% of f), inverse gain -0.02% from the model | 0.9 |
| gain_read_reversed | pass | fine code wired backwards, STATUS 0x482 after the gain reading | 0.4 |
| noise_hold_tt | pass | 62500 cycles (1.0 ms): phase error 32.4 ps rms, 141 ps peak (3.4 steps), 84 cycles outside two steps, where a rule of 4 such cycles in 16 would have dropped lock 5 times | 19.1 |
| noise_hold_ss_hot | pass | 62500 cycles (1.0 ms): phase error 35.8 ps rms, 148 ps peak (2.7 steps), 7 cycles outside two steps, where a rule of 4 such cycles in 16 would have dropped lock 1 times | 18.9 |
| noise_hold_ff_cold | pass | 62500 cycles (1.0 ms): phase error 30.0 ps rms, 133 ps peak (4.0 steps), 362 cycles outside two steps, where a rule of 4 such cycles in 16 would have dropped lock 27 times | 18.3 |

The noise cases depend on where each starts in simulation time, because the divided edges are planned in absolute time to the femtosecond. In one simulation of every case on 9ea58eb, noise_hold_tt had 79 cycles outside two steps and 3 drops by the former rule, against 84 and 5 here, with the same phase error to 0.1 ps rms. Run alone (`--only noise_hold`), the three gave the same phase error to 0.1 ps rms and held LOCKED throughout.

Two cold starts at ss_hot (N = 18 and the ratio write 14 to 18) settle in band 6 where the model's own band search picks band 5. The two bands' mid codes lie within one count of the comparison window of the target's distance from each other, so the search cannot tell them apart, and the case accepts the runner-up in that event alone.

The cold start at ff_cold with N = 14 ends on band 31, whose mid-code count lies above the target, so the search counts it once more at code 0 and the start takes 2.2 µs longer (18.02 µs against 15.79 µs before that window). The relock after the frequency step takes 23.1 µs, because the loop first pulls in for 7.0 µs, until the code has moved a fifth of the range, before it searches again.

The restart, bias-wait, out-of-reach and noise cases were also run on the RTL before their repairs, with the bench of that time. restart_timing failed in 4, 1 and 5 of its 68 timings at tt, ss_hot and ff_cold (at tt band 15 at code 853, 33% of the range above mid-code, where the model's band is 11), noise_hold dropped LOCKED in 9 790 to 37 921 of the 62 500 cycles, the out-of-reach cases ended in BAND_SEARCH with the band still moving, and the write begun in the cycle of the reset's release was lost.

The two bus cases were run on the register block of 9ea58eb as well, in a copy whose top had an unused presetn input added so that the bench top connects (`--only bus_reset`). Both failed. In bus_reset_reads 99 of the 143 transfers took wait states, 9 for a transfer issued in the cycle of the assertion and one fewer for each later cycle, and 26 read the wrong data (MANUAL back at its reset value and STATUS without write_refused, since rst_n reset the registers). In bus_reset_ratio_write 9 of the 13 writes took wait states, from 9 down to 1. Every write was still taken, the bias wait stayed whole and the loop locked at the written N.

### CPU and wall time

The bench was run twice on commit 9349e24 and on 9ea58eb at the same time, each with `signoff sim signoff/hunker_tick.toml logic`, on a host of 8 cores whose load average stood at 8 to 11 from other jobs throughout. The second pair ran on d2337d5, whose RTL and bench are those of 9349e24.

| Pair | 9ea58eb cpu_s | 9ea58eb wall time | This bench's cpu_s | This bench's wall time | CPU ratio |
|---|---|---|---|---|---|
| First | 415.6 s | 420 s | 422.4 s | 218 s | 1.02 |
| Second | 390.9 s | 417 s | 417.7 s | 235 s | 1.07 |

| Group (first pair) | Cases | CPU in its cases | CPU of its process | Wall time |
|---|---|---|---|---|
| restart | 6 | 201.9 s | 206.4 s | 209 s |
| others | 38 | 206.5 s | 214.7 s | 217 s |

The two bus cases take 14.3 s. Each group's process spends 4 s to 8 s outside its cases, in starting Python, cocotb and the model once for each simulation, three simulations in all against two before.

With the planted fault (`tests/faults/logic_band_compare.patch`, the swapped comparison in the band search's last step, applied to a copy of 9349e24 and run with `python benches/logic_bench.py`), the whole bench failed 14 of its 44 cases (`logic.failures` 14): the cold starts at tt, at ss_hot with N = 14 and at ff_cold with N = 18, the window-phase case, the ratio write 16 to 14, the restart timings and the bias-wait writes at tt and ff_cold, the two out-of-reach recoveries at tt and bus_reset_ratio_write. In each the loop settled one band above the model's prediction (band 21, 16 and 12 at tt where the model predicts 20, 15 and 11). It took 433.4 s of CPU and 228 s of wall time beside other jobs. signoff's fault run repeats this in CI.

## Tests

`tests/test_logic_bench.py` holds known-answer tests of the bench's own measurement code: the result summary (a missing, repeated, unknown or garbled case fails), the buses of the bench top, the divided edges and the sign and size of the lead, the TDC count against the model's own, the band prediction, the codes of a start, the known gain of the bowed curve against the model's DCO, the bound on code steps with glitches in both orders, the STATUS state that the bus cases expect around the release, and the groups: every cocotb test taken by exactly one group and build (a test that no group names falls to the second), `--only` narrowing each group, an unknown group refused, and merged results that fail when a group wrote nothing or a case appears in both. The bench's count of wait states has no test of its own. It read 9 down to 1 wait states on the register block of 9ea58eb, one fewer for each cycle later that the transfer was issued, as the two-flop release predicts (Results).
