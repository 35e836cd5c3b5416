Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it by hand and with small numerical models, without circuit simulation, and reported the faults they could show. The plan was fixed before any block was designed. A second reading of the plan and the specification later added cases S1 to S4.

Each row gives the failing case, its severity, the fix, and the test or run that covers it. A test that belongs to a part not built yet is named with that part, and the part stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band search with 37-cycle windows at N = 16. One count is 2.7% of f, more than half the 4.8% band-0 step, so a ±1 count error keeps the neighbouring band. The fine code then starts 20% off centre, and a 6% drift from -40 to 125 °C leaves 5% headroom against the 15% limit.
     - Breaks fine_headroom
     - Count at ratio 8, with 32-cycle binary steps and a 128-cycle comparison with the nearer neighbour. Fine range at least 30% of f.
     - Model fine_headroom at every corner with a quantised counter and swept start phase, and a cocotb case with the window phase swept (band search and model not built yet)
   * - R2
     - DCO gain read over 125 cycles a code at N = 16. Codes 25% and 75% differ by 15 counts, so the gain is off by up to ±13%, and with the other gain errors at budget the bandwidth falls to 1.8 MHz.
     - Breaks tracking_bw_low
     - Read 192 cycles a code at ratio 8, at 20% and 80% of the fine range (within 2%). The error sum is 19%.
     - cocotb case with a known model gain and swept window phase, and the model bandwidth rows at both temperature ends (not built yet)
   * - R3
     - A fine range of 24% leaves exactly 15% headroom after half a band step and the drift. The bank with it spans only 3.25x, and an extracted ring with 20% more node capacitance covers 2.9x against the 3.07x the corners need. Magic's MIM generator draws 2 µm x 2 µm at least.
     - Breaks fine_headroom and a band edge after extraction
     - Fine range at least 30% of f, band step at most 20% of the fine range, LSB of the generator's smallest unit, about 150 fF a node with a wire estimate
     - dco bench at tt, ss_hot and ff_cold on the schematic (dco.span, dco.fine_range_min_pct, dco.band_step_max_pct); the extracted core comes with the layout
   * - R4
     - Cold-start pull-in with up to half a band step of error saturates the TDC in one cycle. A divided clock that is a short modulus pulse reads "late" for most of each slip, pushes the DCO the wrong way and never locks.
     - Breaks lock at cold start and relock
     - Preset the integrator to the code interpolated from the two gain counts. div_clk duty 35% to 65%. Full-scale error with the slip's sign when the synchronised count moves by 0 or 2.
     - divider bench (divider.duty_min_pct, divider.duty_max_pct); loop bench presets the integrator from the gain reading; model and cocotb cold starts (not built yet)
   * - R5
     - A reading of 1024 frames gives ±31 ps on the tap difference, 3.6% to 4.4% at ff_cold before calibration error, against the 5% limit. Four such readings on transistors take 1.5 to 3 hours a corner.
     - Breaks dsm_reading at ff_cold, costs CI time
     - Product readings of 8192 frames. The transistor bench runs 128 frames a reading and adds the integrator's end residue, which only a simulation can see. The model carries the product's quantisation.
     - Known-answer tests of the count extraction; characterizer bench at every corner with its CPU time logged
   * - R6
     - The integrating capacitor starts near 0 V. The first reading is 19 counts off, which either scales later readings by about 30% with no flag or latches a false fallback at ff_cold.
     - False fallback, breaks tracking_bw_low
     - A transmission gate of kit devices resets C_int to vref at the start of each reading (int_reset).
     - Characterizer bench started with C_int uncharged; cocotb case with the integrator at 0 V and at vdd (not built yet)
   * - R7
     - The DAC quantisation was budgeted with the wrong noise shape. A 10-bit code over the fine range gives 2.2 to 2.8 ps in this loop, not 0.5 ps.
     - Costs margin
     - Budget restated. A first-order modulator on the fraction bits is allowed.
     - Jitter estimate by source at tt (model not built yet)
   * - S1
     - In lock the TDC step (about 40 ps) is far larger than the jitter (about 6 ps rms), so the quantiser is not linear. A decode with zero at mid-code leaves a 40 ps dead band in which the phase wanders (about 11.5 ps rms). A decode of ±half a step acts as a bang-bang detector with 2.7 times the normalised gain, beyond the 1.34 that the bandwidth window allows. A linear z-domain model passes the bandwidth and jitter rows all the same.
     - Breaks jitter and tracking_bw_high in silicon while the model passes
     - Two dither bits from an LFSR in the logic switch loads on the TDC's centring line, which delay the sampling edge by 0, 1/4, 2/4 and 3/4 of a step. The logic subtracts the dither in quarter steps. The bandwidth and jitter rows must come from a time-domain model with the real quantiser and the dither.
     - TDC dither measured on the schematic at three corners (0.24 to 0.78 steps, TDC guide, Results); logic testbench checks the decode with every dither code; the time-domain model comes with the model (not built yet)
   * - S2
     - At zero phase error the divided and reference edges coincide. A synchroniser that samples the divided clock's Gray count on the rising reference edge sees the count move by 0 or 2 from a few picoseconds of jitter, and the filter takes a false full-scale error of 16 steps, which can set off the opposite false slip.
     - Breaks lock in a routed chip
     - The Gray count is sampled on the falling edge of ref_clk, half a period from the locked edge, and a slip overrides the TDC only when the TDC word is saturated.
     - Logic testbench cases: a slip overrides a saturated word in either direction, an unsaturated word stands during a slip, a saturated word stands with one edge a cycle
   * - S3
     - A ratio written after reset does not restart the band search. After lock at N = 16 with the fine code within 10% of mid-range, as little as 12% of f remains above it, and N = 18 needs 12.5% more, so the fine code saturates and the loop never locks. N = 14 fails in the same way.
     - Breaks lock after a ratio change
     - Every ratio write clears lock and restarts the sequencer from the band search with the new ratio.
     - Logic bench cases for 16 to 18, 16 to 14 and 14 to 18 (sequencer and registers not built yet)
   * - S4
     - The zero-stage tap presents only gate delays (about 150 ps). A 2% mismatch between charge and discharge current shifts each reading by about 320 ps, so with the unfavourable sign the tap-0 reading clips at 0 while V_cap runs away, and the tap difference comes out 13% low.
     - Breaks dsm_reading with pump mismatch
     - The replica line carries a fixed delay of about 1 ns ahead of both taps, which cancels in the difference and exceeds the worst pump offset.
     - Replica tap delays on the schematic (tap 0 reads 947 ps to 1710 ps over the corners, TDC guide, Results). Characterizer runs at tt with the charge source 2% wider and 2% narrower (characterizer guide, Pump mismatch): no reading clips, and the errors are 0.01% and 0.28%

Review of the first transistor loop
-----------------------------------

The landed transistor loop was read as a design review reads a block: the netlists, the loop deck and its script, the logic, the block guides, the plots and the pending list. Lock at N = 14 and N = 18 at tt and the block benches at crossings of the ranges were run beside it. Cases R8 to R14 came from that reading. Cases R15 to R19 came from a reading of the revised plan for the logic, the model and the CPU budget.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - At ff_cold the loop deck has no DC operating point. The TSPC cells hold floating nodes, the characterizer's reset flop sits metastable, and the ring is held by an initial condition against its own stage, so that corner gives no lock figure.
     - Breaks lock_corners and clock_duty
     - Each dynamic or bistable node gets a defined start: a nodeset for one consistent state of each TSPC cell, an asynchronous set on the characterizer's reset flop, and a ring start that agrees with the stage driving it.
     - loop bench at ff_cold in CI
   * - R9
     - The ring's gain per code falls across the fine range (+17% to -12% of its mean at tt, +26% to -16% at ss_hot). A gain read at 20% and 80% of the range is the chord, so a lock code near either end sees a loop gain up to a quarter off, against the 8% given to the DCO gain.
     - Breaks tracking_bw_low or tracking_bw_high
     - The gain reader counts at two codes ±20% of the range around the code that the band count predicts, and the model uses the measured curve.
     - model bandwidth rows at both temperature ends; logic bench gain-reading case against a bowed curve
   * - R10
     - The product netlists carried test knobs (pump_skew on the characterizer, skew on the charge pump). A knob left set changes the product, and a planted fault must be a patch on a copy.
     - Product hygiene
     - The knobs leave spice/. The mismatch runs alter the device in their own decks.
     - characterizer mismatch runs (make characterizer-mismatch) reproduce their figures
   * - R11
     - The loop deck ran a wrapper that held the filter in preset from initial statements, so the sequencer, registers and characterizer controller that ship were not what acted in the transistor loop.
     - The transistor loop does not test the product's logic
     - The deck runs the top-level logic in manual mode, configured through the reset values of its registers, and the logic's controller drives the characterizer.
     - loop bench at every corner
   * - R12
     - CI took 47 to 53 minutes with the loop alone at 31 to 34 minutes of one core a corner. The model, logic and flow benches would take it past an hour if each added transistor runs.
     - CI time
     - A CPU budget for every bench. The model comparison reuses the loop's own 300 ps start as its phase step, so it adds no transistor cycles.
     - .ci/run logs its wall time and each bench its CPU time; the CI time table in the README
   * - R13
     - The 128-frame characterizer run, which shows that the end residue makes a 16-frame reading independent of its length, never completed.
     - Evidence missing for dsm_reading
     - Run it to completion as a recorded make target.
     - make characterizer-128, figures in the characterizer guide
   * - R14
     - Each fine-code change leaves a phase excursion of up to 22 ps within the reference period. With shaping the code moves almost every cycle, and no jitter budget held this excursion.
     - Costs jitter margin
     - The jitter estimate includes the DAC's code-step excursion as a source.
     - jitter estimate by source at tt (model bench)
   * - R15
     - Every lock, relock and ratio write closed the loop on NORM_TYP, and the first reading landed 2.1 ms later, so for 2.1 ms the bandwidth could be 1.67 MHz at ss_hot or 4.5 MHz at ff_cold with no flag.
     - Breaks tracking_bw_low and tracking_bw_high after every lock
     - The first reading starts when the bias settles, beside the band search. The last good step ratio survives every restart, and STATUS.provisional marks the window until the first reading after power-up.
     - logic bench cases for relock and ratio writes, and the provisional flag at cold start; the model reports the provisional window
   * - R16
     - The top-level logic in the transistor deck needs reset release, register writes and the scale pipeline before its first filtered sample, while the DCO runs at reset codes, so the run would end with 25 to 27 locked cycles.
     - Breaks lock_typical and lock_corners
     - The manual settings reach the logic before its first edge as parameters of the register block's reset values, whose defaults are the product's.
     - loop bench at every corner keeps at least 32 locked cycles
   * - R17
     - The filter took the word on the falling edge and registered the code on the rising edge, 8 ns later. The arithmetic needs about 10 ns at the kit's slow corner against 7.6 ns, and the zero-delay simulations cannot show it.
     - Breaks flow_setup_slack, then tracking_bw_high
     - The code is registered on the next falling edge (a 1.5-cycle loop delay), with gains 0.135 and 0.008.
     - model bandwidth and margin rows with the 1.5-cycle delay; flow slack rows once the flow is built
   * - R18
     - The model held curves of only three bands, while the band search probes bands 16, 8, 12 and so on and N = 14 and 18 lock three to four bands away.
     - Blocks fine_headroom, lock_time_stretch and the logic bench
     - The model bench measures every band at codes 0, 512 and 1023 at both temperature ends, and full curves of the bands that serve 875, 1000 and 1125 MHz.
     - model rows at every corner; logic bench cold starts at N = 14, 16 and 18
   * - R19
     - The CPU budget summed to at least 428 CPU minutes with four fault reruns, 70 to 80 minutes of wall time on 8 cores, and the loop reached its own time-out under contention.
     - CI time-out
     - One table of every CI job, faults aimed at short benches or one-corner rows, and the specification's two-run form for the lock rows at ss_hot and ff_cold.
     - .ci/run logs its wall time; the CI time table in the README

Review of the self-calibrating loop
-----------------------------------

The landed self-calibrating loop was run as a new user would run it, on a clean clone with an empty HOME, and the logic and the model were driven through cases beyond those of the benches. Cases R20 to R28 came from that run, R29 to R33 from a reading of the plan revised for the quiet starving path and the re-timed filter, and R34 from a run of the third noise attempt on a copy. Where a case is not repaired yet, the part that repairs it is named and stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The ring's frequency follows its starving current, which carries the flicker noise of one reference finger copied 26 times, the bias reference and the DAC's bias. The free-running DCO reads −69.8 dBc/Hz at 1 MHz, and the jitter estimate 90.5 ps against 14 ps, from a term the jitter budget did not have.
     - Breaks jitter
     - Starving mirrors of 1:1, the bias lines filtered near 12 kHz in a block of their own with a bypass switch for start-up, and the DAC's unit gate line filtered apart from its diode. The jitter budget gains a starving-current term.
     - Model bench jitter at tt on the landed design, and a start-up transient with the bypass at every corner. Comes with the quiet starving path; the jitter row stays pending until then (best figure 14.8 ps, third attempt on a copy)
   * - R21
     - The model's step response differs from the transistors' by up to a quarter, in either direction with corner and ratio, and model_agreement is judged at N = 16 only (13.6%, 17.5% and 6.4%).
     - Little margin on model_agreement, on which the model rows rest
     - Take the local DCO gain, the DCO's response to a code step and the TDC's gain with dither from the runs that the comparison uses.
     - loop bench model_agreement at three corners. Comes with the quiet starving path
   * - R22
     - A RATIO write accepted in the cycle in which a band-search window ends, or just before the search's done pulse, let the new search use a count from before the restart. At tt, writes of 18 during the search for 16 locked in band 15 at code 853 instead of band 11 near mid-range.
     - Wrong band after a ratio change, breaks fine_headroom in operation
     - Every restart cancels the count windows, the serial products and divisions and the done pulses of the band search and the gain reader in the cycle in which the sequencer decides it.
     - logic bench restart_timing at the parameters of each corner, 68 write timings over the last six cycles of every window and around both done pulses. On the RTL before the fix the same case failed in 4, 1 and 5 timings at tt, ss_hot and ff_cold (band 15 at code 853 at tt)
   * - R23
     - At ff_cold with N = 14, STATUS.band_search_failed was set on a good lock, because band 31 at mid-code (898.8 MHz) lies above the 875 MHz target although its fine range reaches it.
     - A false failure flag
     - An end band that misses at mid-code is counted once more at its end code, and the flag is set only when that count still misses. The sequencer then holds in SEARCH_FAILED with the end band at the end code. A gain reading without a rising count sets a flag of its own, STATUS.gain_read_failed.
     - logic bench cold starts at every corner check both flags clear; target_out_of_reach_fast and _slow check the flag, the held state and the recovery after a RATIO write; gain_read_reversed checks the gain flag
   * - R24
     - Loss of lock was declared after 4 of 16 samples outside ±2 TDC steps, and each loss restarted the band search. With the DCO's phase noise the rule drops lock several times a millisecond within 3 dB of the noise at which jitter meets 14 ps.
     - Spurious relocks in operation
     - Loss of lock only on a slip, 4 saturated TDC words in 16 cycles or a fine code at either end. A loss inside the fine range pulls in from the present band and code, and a pull-in that moves the code by more than a fifth of the range searches again.
     - logic bench noise_hold at the parameters of each corner, 1 ms at −79 dBc/Hz; lock_loss_phase_jump (relock without a search) and lock_loss_frequency_step (relock in another band); the lock detector's testbench
   * - R25
     - A pytest compared a digest of the model's floating-point response with a stored one, and the last bits differ on another machine of the same kind, so CI failed on a clean clone there.
     - CI fails on some hosts
     - Compare floating-point results computed at run time with a tolerance chosen for the test; keep the identity checks within one process. The suite's other exact comparisons were listed and each is an identity within one process, exact by construction or on integers.
     - .ci/run on a clean clone
   * - R26
     - The CI time in the project was measured beside other jobs, where each job's CPU time grew about twelve times, and the budgets were set from it.
     - A budget that says nothing about the design
     - CPU budgets in CPU seconds on a quiet machine, the limits file's rows ordered so that the loop and the model start first.
     - .ci/run logs its wall time and every bench its CPU time; the CI time table in the README, from a run with nothing else on the machine
   * - R27
     - The one-period filter misses 62.5 MHz at ss_100C_1v60 by 6.5 to 8.8 ns in a synthesis estimate with the flow's recipe, and the normalisation's shared multiplier by 8.6 ns.
     - Breaks flow_setup_slack
     - Decode in the half period before the capture, a proportional product only as wide as the code and fraction need, the integral path a cycle later and the normalisation products formed one after another.
     - Synthesis estimate (make synth-estimate, SYNTH_ARGS = -noabc, multicycle paths declared): worst setup slack +0.017 ns at ss_100C_1v60 and +3.78 ns at ff_n40C_1v95, no failing endpoint, in the logic guide (Timing estimate). The flow's slack rows come with the flow
   * - R28
     - The cold start cannot reach 15 µs with the present windows. The band search and the gain reading alone take 14.1 µs in the model.
     - Misses the stretch row by structure
     - None yet. Shorter windows trade against the gain count's 2%.
     - Model lock_time_stretch, printed and unmet
   * - R29
     - With the bypass closed, the filter capacitor of the bias line first charges to a diode voltage and then settles, so a bias wait sized from the time constant ends with a starved ring. A RATIO write during the bias wait, the usual boot order, cut the wait short.
     - Wrong band and gain at every cold start, and a false flag
     - The bias wait is sized from a start-up transient from a supply ramp at the slowest corner. A RATIO write during RESET or BIAS_WAIT only updates the register. The write is kept and taken when the sequencer leaves BIAS_WAIT, and the register block answers it without wait states on its own reset (R35).
     - logic bench ratio_write_bias_wait, a write begun in each of the 33 cycles from the release of reset to the end of the wait, each with the same wait and a lock at the new N. On the RTL before the fix the wait stayed whole, and the write begun in the cycle of the release was lost. The start-up transient and the sized wait come with the quiet starving path
   * - R30
     - The decode moved into the half period, a 32-bit ones count less mid-code and dither, takes 7.86 ns through 12 cells at ss_100C_1v60, a slack of −2.56 ns with the sense flops' 2 ns and the derate.
     - Breaks flow_setup_slack, or fallback_pm if the decode moves past the falling edge
     - Decode the position of the thermometer's edge behind a three-input majority filter for bubbles.
     - The decode's half period has +1.47 ns in the same estimate at ss_100C_1v60, with the TDC word 2.0 ns after the edge; the decode's known-answer test against the model on 4000 words with flipped bits. The flow's slack rows come with the flow
   * - R31
     - The integral path one cycle later moves the bandwidth to 1.93 MHz at the low end of the loop-gain budget.
     - Breaks tracking_bw_low
     - Raise the proportional coefficient by the integral one (0.143), which makes the loop's transfer exactly that of the first design.
     - The filter's known-answer test against the model, 5017 cycles bit for bit; the model bench's bandwidth and margin rows in CI on the re-timed filter
   * - R32
     - At N = 14 the two 192-cycle gain windows lie 34 to 40 counts apart, so their difference can be off by up to 5.8%, not the 2% in the loop-gain budget.
     - tracking_bw_low with no margin
     - The model's bandwidth rows take the worst divider start phase, and the gain windows grow to 384 cycles if the worst bandwidth comes within 5% of 2.0 MHz.
     - Model bench bandwidth rows and fallback_pm as the worst over 64 divider start phases and the temperature ends, in CI. The worst tracking bandwidth stays above 2.1 MHz, so the windows stay at 192 cycles
   * - R33
     - A CI of 15 minutes on a quiet machine would pass the 120-minute ceiling at the slow-down seen on a loaded host, and numpy's OpenBLAS starts a thread a core in every Python bench.
     - CI time-out on a loaded host
     - The whole CI under 12 minutes on a quiet machine with the layout and the flow in. Every bench runs with OMP_NUM_THREADS=1 and OPENBLAS_NUM_THREADS=1, and every ngspice run with num_threads=1.
     - The Makefile and every Python bench set both variables, and every deck and the project's ngspice runner set num_threads=1. The whole CI takes far longer than 12 minutes on this machine, and the row ci_time stays pending with the quiet run's figures
   * - R34
     - The third noise attempt feeds the fine current through a 1:26 mirror on the DAC's sum diode, whose gates slow the code path. The DCO's phase trails an ideal frequency step by about 7 ns against 3 ns, and the transistor loop lags the model by a cycle.
     - Breaks model_agreement, costs phase margin
     - Scale the DAC's currents so that its output mirror is 1:1, or give the fine current footer fingers of its own. The model takes the code path's lag from the step bench.
     - DAC step bench and loop bench model_agreement at three corners. Comes with the quiet starving path

Third review: CI on a slower host and the bus during reset
-----------------------------------------------------------

The landed logic repairs were run as a new user would run them, on a clean clone with an empty HOME, on a host of this kind about 2.2 times slower than the developers' host, and the logic and the model were driven through the review's own cases again. The plan was then revised and the revision read once more against the specification. R37 to R39 come from that reading and were checked against the measurements.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R35
     - The register block drove pready from the PLL's synchronised reset. A STATUS read issued while rst_n was held was still in wait states 64 cycles later and ended only after the release, so a bus master without a time-out hangs while firmware checks the PLL before releasing it.
     - Bus hang at boot
     - The register block runs on the bus's own reset (presetn, released synchronously to ref_clk) and answers every transfer without wait states. Its registers keep their values through rst_n, STATUS shows the RESET state while rst_n is held, and a RATIO write made during the PLL's reset or its bias wait is taken when the sequencer leaves BIAS_WAIT. pready is tied high and pslverr is decoded from the bus and the registers, so no asynchronous reset reaches either.
     - Logic bench bus_reset_reads (every register read and a refused RATIO write issued 0 to 12 cycles after the assertion of rst_n, which is held 8 cycles) and bus_reset_ratio_write (a RATIO write in each of those cycles, then lock at the written N): both pass, and both fail on the former register block (99 of 143 transfers with wait states, registers lost through rst_n). The reset test asserts both resets, then presetn alone, then rst_n alone, with no unknown output bit
   * - R36
     - CI on a clean clone took 5,189 s on the slower host and failed, because the logic bench ran past its 10-minute time-out (its restart cases took about 95 s each there against 18 s here), so logic_bench and logic_reset gave no value and the logic fault could catch nothing.
     - CI fails on slower hosts
     - Every bench's time-out is at least seven times its CPU alone on the developers' host, signoff runs on three quarters of the cores because the loop and model benches run two to four ngspice runs each, and the logic bench runs its cases as two simulations side by side.
     - .ci/run on a clean clone of commit 56116d4 with an empty HOME on the developers' host, nothing else running: green in 1932 s, the logic bench 0 of 44 in 395 s of CPU, both planted faults caught. The slower host has not run it again. The CI time table in the README
   * - R37
     - The first levers proposed for R36 reached only 60% to 67% of the CI's CPU, and the transistor loop at tt, which sets CI's length, had none.
     - The CI budget missed by design
     - A lever on every large job, each measured side by side with the reviewed commit on one host. The whole run at tt had three recorded attempts at its cost a cycle (reltol 5e-3, Gear integration, a 40 ps largest step), none of which reached 60%, so CI takes the specification's two-run form at tt and make loop keeps the whole run.
     - Side-by-side CPU of each changed bench in its block guide and in the README: the loop at tt 0.50 of its own, the whole CI 0.81 of the reviewed commit's, so the pending row ci_time stays with its three attempts
   * - R38
     - A time-out of three times a bench's quiet CPU trips under CI's own load, where a bench's wall time is 2.2 to 3.2 times its quiet CPU.
     - CI fails on a loaded or slow host
     - Time-outs of at least seven times the quiet CPU (the slowest host measured at 2.2 times, its load at up to 3.2 times), and fewer signoff jobs than cores.
     - .ci/run on a clean clone; the comments beside each bench's minutes
   * - R39
     - A band law fitted with an error of a tenth of a band step is coarser than one count of the 128-cycle comparison, so it can swap the model's choice between neighbouring bands.
     - fine_headroom judged on the wrong band
     - No law is used. A law that served only the far probes failed its own 0.1% check at tt, because the readings themselves scatter by up to 0.2% between windows at the loop's simulator settings. The model bench reads every band at code 512, which is all the band search's probes use, and codes 0 and 1023 of the bands nearest 875, 1000 and 1125 MHz, their neighbours and bands 0 and 31. The model refuses a search that ends next to a band not read at every code.
     - Model bench at every corner; make band-scan, whose law errors (0.26%, 0.36% and 0.33% at tt, ss_hot and ff_cold) are in the model guide
