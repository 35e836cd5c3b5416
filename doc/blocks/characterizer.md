# Characterizer

The characterizer measures the delay of 32 stages of the TDC line as a fraction of the reference period, so that the logic can normalise the loop gain. It wraps a replica of the line in a first-order delta-sigma loop ("An On-Chip Self-Characterization of a Digital-to-Time Converter by Embedding it in a First-Order ΔΣ Loop", sections II to IV). The fraction of ones in the comparator's bit stream is the delay of the replica over T_ref, and the difference of the readings at tap 32 and tap 0 is the 32 stages.

## Design

A reset synchroniser, a kit flip-flop with an asynchronous set (dfbbn), turns int_reset into the internal reset. A Johnson counter of two kit flip-flops, clocked by ref, divides each frame of four reference periods into S1 (high for two periods), S0 (high for the second of them) and CK (the inverse of S1, one period later). S0 always drives the charge side of the pump. The discharge side is driven by S1 or by S0, chosen by the registered comparator bit, delayed by the replica line and cut by an AND gate with S1, so that the discharge pulse ends with S1. A frame that follows a 0 therefore adds I Δ to C_int, and one that follows a 1 removes I (T_ref − Δ), where Δ is the delay from the mux to the pump. The loop holds C_int near vref, so the mean of the bits is Δ / T_ref.

The blocks are these:

| Block | File | Design point |
|---|---|---|
| characterizer | spice/characterizer.spice | Counter, registers, mux, AND gate and pump drive, all kit cells, and the blocks below |
| replica_line | spice/replica_line.spice | Same stages and loads as the TDC line, taps at 0 and 32 stages behind a fixed delay of about 1.3 ns |
| charge_pump | spice/charge_pump.spice | 25 µA charge and discharge, both copied from one 10 µA unit of ibias_n, each steered to the output or to the opposite rail |
| integrator | spice/integrator.spice | C_int of 8 pF (four 31.5 µm squares of cap_mim_m3_1), a transmission gate that resets it to vref, and vref = vdd/2 from two 20 kΩ res_high_po with 2 pF of decoupling |
| comparator | spice/comparator.spice | Double-tail dynamic comparator: clocked preamplifier, latch held low until the preamplifier releases it, output buffer |

The step of C_int for one count is I T_ref / C_int, 50 mV at tt. C_int stays within about 50 mV of vref at tt.

S1 passes through the same two gates as S0 (an and2 and an and2b) before the mux, so that their rising edges reach the line one reference period apart. That period is the unit of every count.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ibias_n | input | NMOS mirror line of bias_ref. The pump takes one unit (10 µA) |
| ibias_p | input | Not used. It is kept for the common bias interface |
| ref | input | 62.5 MHz reference, from a kit cell |
| tap | input | 0 selects tap 0, 1 selects tap 32. Change it only while int_reset is high |
| cal_omit | input | Omission request for the next frame (see Calibration) |
| int_reset | input | High stops the counter, clears chr_bit and resets C_int to vref |
| vref | output | Comparator reference and reset level, for observation only |
| chr_bit | output | Registered comparator bit |

Every input must be driven by a kit standard cell. The subcircuit has no parameters.

## Timing

A rising int_reset resets the characterizer at once through the set of the synchroniser. Its release is taken on the falling edge of ref that follows its fall, so the logic can drive it from its own flops on a rising edge and the counter's reset ends half a period away from the counter's clock. The synchroniser also gives the reset a defined level at a deck's operating point, where int_reset is high. Count reference edges from the rising edge r at which the logic lowers int_reset. Frame j (j = 0, 1, 2 and so on) then runs as follows:

| Event | Reference edge |
|---|---|
| S1 rises | r + 4j + 1 |
| S0 rises | r + 4j + 2 |
| S1 and S0 fall | r + 4j + 3 |
| CK rises, the comparator decides bit s_j | r + 4j + 4 |
| chr_bit takes s_j, cal_omit is registered for frame j + 1 | falling edge r + 4j + 4.5 |
| CK falls | r + 4j + 6 |

chr_bit holds s_j from the falling edge r + 4j + 4.5 to r + 4j + 8.5, so the logic may take it on any rising edge from r + 4j + 5 to r + 4j + 8. When the logic raises int_reset on rising edge r + 4j + 8, chr_bit clears about 1 ns after that edge, which still lets the logic take s_j on it. A reading of K frames counts s_0 to s_(K−1). Frame 0 starts at vref with chr_bit cleared.

Hold int_reset high for at least 12 reference periods (3 frames) between readings and 40 (10 frames) after power-up, when C_int starts empty, as the bench does. The reset settles C_int to vref with a time constant of about 100 ns. A reading that starts a few millivolts from vref loses a fraction of a count, which is 0.003% of an 8192-frame reading.

## Calibration

A high value of cal_omit, as the logic drives it after rising edge r + 4f, removes the S0 pulse of frame f from the discharge path. It takes effect only if frame f selects S0, that is if s_(f−1) = 0. The logic learns s_(f−1) on rising edge r + 4f + 1, one period after it had to choose. To omit N of every M + N S0 pulses, keep a count of omissions owed, add N to it every M + N frames, drive cal_omit high while it is above zero, and take one off each time an omission took effect. The known fraction ω of a reading is the number of omissions that took effect over K.

An omitted pulse adds T_ref − Δ0 to the frame, where Δ0 is the delay at tap 0, because the replica stays in the path. A reading y (ones over K) therefore follows

y = c + Δ0/T_ref + ω (1 − Δ0/T_ref) at tap 0, and y = c + Δ/T_ref at either tap with ω = 0,

where c is the pump's excess charge in a frame as a share of one count. Two settings give the line y = a + b ω, and from it the offset c = a + b − 1 and the fixed delay Δ0/T_ref = 1 − b. The 32 stages are (y32 − c) − (y0 − c). The offset leaves the difference, and the reference period is the unit exactly, because a count and a delay are both discharge times of the same current. The slope must not be used as a gain, because it would read the line about 11% high at tt (see the failure note on the calibration slope). The calibration serves to find c, which sets how close a zero-stage reading comes to 0, and to check the loop: cal_gain = b / (1 − (y0 − c)) is 1 when the tap-0 reading lies on the calibration line.

hunker_tick/dsm.py holds this arithmetic (calibrate, line_fraction, calibration_gain) with the count extraction.

## Bench

benches/characterizer.sp runs the characterizer with bias_ref, its reference through a kit clock buffer behind 50 Ω, and tap, cal_omit and int_reset from sources through kit buffers, moved 0.5 ns after a rising edge as the logic's flops would move them. chr_bit is loaded by a kit flip-flop. C_int starts at 0 V, as after power-up. The bench makes four readings: tap 0, tap 32, and tap 0 with omissions requested in frames 1, 9, 17 and so on (M + N = 8, N = 1) and in frames 1, 3, 5 and so on (M + N = 2, N = 1). A request is lost in a frame that selects S1, because the bench drives cal_omit from fixed sources. One in two keeps the fourth reading's count of omissions apart from the third's in readings of 7 frames or more that start within half a count of vref, as the reset leaves them (see the failure note on coinciding calibration settings). In 6 frames or fewer the ideal loop can take a single omission at both settings, and the calibration then fails. The logic should use settings that it can always deliver with its count of omissions owed, for example one in 8 and one in 4, because one in two asks for more omissions than there are frames that select S0, and the count owed would grow without end.

The deck sets the number of frames a reading and the pump skew, and includes the bench body (benches/characterizer_body.spice), which holds everything else. The body includes the fixture around the characterizer (benches/characterizer_fixture.spice): the supplies, the reference through 50 Ω into a kit clock buffer, bias_ref, the kit buffers on int_reset, tap and cal_omit, and the logic's capture flop. The model bench's pump-offset deck includes the same fixture. The replica line must be simulated with short time steps over its edges (see the failure note on coarse time steps). The body therefore fills a PWL source that drives nothing with breakpoints every 80 ps over the rising edge that a frame sends down the line, over the rising edge of S0, where the charge pulse starts, over the falling edge of S1 and S0 and over the comparator's decision, and lets the step grow to 4 ns elsewhere. The comb over the edge sent down the line ends 0.8 ns (comb_margin) after that edge leaves the line, at the delay from the reference edge to the line's output measured on the reading's lead-in frame, which is combed over the whole 7 ns (comb_window). Past the line's output the pump only integrates until both pulses end with S1. The S0 edge of a frame that selects S1 sends nothing down the line and gets a comb of 1.2 ns over the start of the charge pulse. A frame sends S1 down the line only after a 1, so the control section lays the comb one frame at a time. It stops the transient on the falling edge of ref after each decision, reads the bit that chr_bit takes on that edge, lays the next frame's teeth and resumes (see the failure note on a comb altered after its last corner). The run ends two reference periods after the last CK edge, once the last bit has been read.

CI runs 8 frames a reading. The product reads 8192 frames and sees only the count, but a counted frame costs 13 s to 16 s of one core alone here, so four readings of 128 frames take more than 2 hours a corner. The bench instead adds the end residue to the count, (V_K − V_0) / (I T_ref / C_int), with V sampled 2 ns before each CK edge. The step I T_ref / C_int is taken from the run itself, as the mean step of frames that follow a 0 less that of frames that follow a 1. Reading length below gives the error that the residue leaves and the reason for 8 frames.

The reference figure is the delay from the replica's input to its output, measured on every frame of the two tap readings in the same run and averaged. The bench writes characterizer_frames.txt, characterizer_direct.txt and characterizer_readings.txt into its run folder, and benches/characterizer_post.py turns them into these figures:

| Figure | Meaning |
|---|---|
| reading_error_pct | magnitude of (reading_ps − direct_ps) over direct_ps, in % (the specification's dsm_reading) |
| reading_ps | delta-sigma reading of the 32 stages after calibration |
| direct_ps | 32 stages measured directly on the line |
| cal_gain | calibration check, 1 when the tap-0 reading lies on the calibration line |
| cal_offset | c, in % of a count |
| vcap_excursion_mv | largest distance of C_int from vref during a reading |
| step_mv | I T_ref / C_int |
| tap0_fraction | tap-0 reading, before the offset is removed |
| clipped_readings | readings whose value left 0 to 1, that is whose bits stuck while C_int ran away |
| supply_ua | mean current of the characterizer from vdd during the readings |
| cpu_s | analysis time of the ngspice run, from its log |

### Reading length

Without the residue a reading of K frames is quantised to one count in K. At 8 frames that is 12.5% of T_ref, about twice the 32 stages at ff_cold. With the residue, a reading is the mean charge of its K frames in counts, and that quantisation is gone. What the length still sets is how well K frames stand for a long reading. The charge of a frame depends a little on where C_int sits, and over the one count that C_int spans it moves by w, 0.2% to 0.4% of a count in the runs below. C_int moves in a sawtooth with a period of P = 1/y frames for a reading y, so the charges of any K consecutive frames add up to within q = w P / 8 counts of K times their long-run mean. q is what remains of the residue's quantisation. A reading of K frames therefore lies within q / K of its long-run value, and the 32 stages, the difference f_32 of the tap-32 and tap-0 readings, within

    e_K = (q_0 + q_32) / (K f_32)

of theirs, as a share of the 32 stages. The table takes w, P and f_32 from the frames of the last CI run, with 16 frames a reading, and of the two crossing runs (schematic). An 8-frame figure lies within e_16 + e_8 of the 16-frame one, so the last column, the 16-frame error plus both bounds, bounds the error of the 8-frame bench.

| Corner | f_32 | q_0 (counts) | q_32 (counts) | e_16 (%) | e_8 (%) | reading_error_pct, 16 frames | Bound at 8 frames (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.0829 | 0.0038 | 0.0015 | 0.40 | 0.79 | 0.55 | 1.74 |
| ss_hot | 0.1072 | 0.0025 | 0.0017 | 0.24 | 0.48 | 1.28 | 2.00 |
| ff_cold | 0.0658 | 0.0078 | 0.0043 | 1.15 | 2.30 | 0.39 | 3.84 |
| ss_hot_rc_low | 0.1074 | 0.0035 | 0.0018 | 0.31 | 0.61 | 1.07 | 1.99 |
| ff_cold_rc_high | 0.0670 | 0.0067 | 0.0025 | 0.85 | 1.71 | 1.24 | 3.80 |

ff_cold has the largest bound, because its 32 stages are the fewest counts and its tap-0 reading has the slowest sawtooth (P = 16.8 frames). At ff_cold the bound reproduces the spread of the 16-frame run's own first K frames, whose q_0 reaches 0.0079 counts against the 0.0078 of the formula. Eight frames keep every bound under the dsm_reading row's 5%, by 1.2 points at ff_cold. Seven would leave 0.8 points there (e_7 = 2.63%) and save about a minute of one core alone, and six or fewer break the calibration (see Bench). The bench therefore reads 8 frames.

A whole 8-frame run does not repeat the first 8 frames of a 16-frame run exactly. After the shorter tap-0 reading the reset leaves C_int a few millivolts from vref (2.6 mV higher at tt), so the tap-32 reading runs along another stretch of the sawtooth. At tt that moved the figure from 0.54% in the first 8 frames of the CI run to 1.08% in the 8-frame run, a difference within the 2 e_8 that the bound allows.

With the comb laid over both rising edges of every frame, the cost of the bench followed its counted frames, about 3,550 Newton iterations each at tt and 4,200 at ff_cold, on top of 18,000 and 44,000 for the reset frames. Run time gives the cost of the present bench. The CPU times alone of the 8-frame bench are estimated from its iteration counts at the rates of the 16-frame runs alone in the first table of Results (3.75 ms, 3.66 ms and 3.57 ms an iteration at tt, ss_hot and ff_cold). Those runs had the earlier synchroniser, which took the same CPU time a frame (see Results).

| Frames a reading | Iterations tt / ss_hot / ff_cold | CPU of one core alone, s | CPU on the shared machine, s |
|---|---|---|---|
| 16 | 259,364 / 258,837 / 329,228 | 973 / 948 / 1174, measured | 3078 / 3087 / 3781, last CI run |
| 8 | 145,883 / 144,941 / 195,207 | 547 / 531 / 697, estimated | 1436 / 1413 / 2152, beside about eight other jobs |

### Run time

The bench on commit c3083a5, with the comb over both rising edges of every frame, took 145,883 Newton iterations and 45,079 time points at tt (`signoff sim signoff/hunker_tick.toml characterizer --corner tt`, schematic). The operating point took 74 of the iterations, and loading the matrix took 76% of the analysis time. A copy of the deck that stopped after the first reading gave the time points by part of the run:

| Part of the run | Time points |
|---|---|
| 10 reset frames after power-up | 1,490 |
| One frame of a reading (9 a reading, the lead-in frame included) | 1,130 |
| of which the 7 ns after the rising edge of S1 | 400 |
| of which the 7 ns after the rising edge of S0 | 420 |
| of which the 1.6 ns after the falling edge of S1 and S0 | 135 |
| of which the 1.6 ns after CK | 95 |
| One reset frame between readings | 180 |

The comb, not the truncation error, sets the step in the frames. After every breakpoint ngspice starts again with a tenth of the distance to the next one, so each 80 ps tooth takes 4 to 5 time points (about 8, 16, 32 and 24 ps), with about 3.2 Newton iterations each. The frames of the readings hold 90% of the time points.

A frame that follows a 0 selects S0, and the rising edge of S1 then moves neither the line nor the pump. At tt 28 of the 36 frames select S0, so the bench now lays the comb over the rising edge of S1 only in a frame that selects S1 (see Bench). The run also ends two reference periods after the last CK edge instead of twelve, which leaves every time point before it unchanged.

| Run | Newton iterations | Time points | cpu_s | Load average |
|---|---|---|---|---|
| Comb over both edges, commit c3083a5 | 145,883 | 45,079 | 1891 | 9 to 10 |
| Comb laid frame by frame | 121,298 | 33,819 | 1524 | 9 to 10 |
| ff_cold, comb over both edges (whole CI run on commit 86a1e6f) | 195,207 | 45,845 | 2929 | about 8 jobs |
| ff_cold, comb laid frame by frame | 173,976 | 34,762 | 1736 | 6 to 7 |

The two runs at tt shared the machine with about eight other simulations, so their CPU times are about 3.5 times those of one core alone. A second run of the frame-by-frame deck at a load average of 5 to 7 gave the same iterations and figures in 1289 s. At tt the iterations fell by 17% and the time points by 25%. At ff_cold the time points fell by 24% but the iterations only by 11%, because the frames left coarse had converged in few iterations there. One core alone is therefore expected to take about 7.5 minutes at tt and about 10 minutes at ff_cold (from the estimates of Reading length). ss_hot was not run with the frame-by-frame comb.

The 8-frame figure depends on the exact sequence of time points, not only on the comb. A copy of the old deck with the comb laid frame by frame over both edges of every frame, which places the same breakpoints and differs only in the voltages that the comb source drives into its own resistor, changed node voltages at the level of rounding from the first reading on. Its steps then drifted apart, C_int differed by about 15 µV a frame, and it read 0.39% at tt against 1.08%. That copy ran in ngspice directly, and its figures come from its frame record rebuilt from the values that its measurements printed (see the failure note on records that share a vector name). The figures of the frame-by-frame comb lie between the two:

| Run at tt | reading_error_pct | reading_ps | direct_ps | cal_offset (%) | step_mv | tap0_fraction |
|---|---|---|---|---|---|---|
| Comb over both edges, commit c3083a5 | 1.08 | 1318.3 | 1332.7 | −1.22 | 49.83 | 0.08897 |
| The same comb laid frame by frame | 0.39 | 1328.3 | 1333.5 | −1.19 | 49.83 | 0.08865 |
| Comb laid frame by frame, S1 edge only when selected | 0.75 | 1323.8 | 1333.8 | −1.21 | 49.84 | 0.08872 |

Every reading kept its count of ones and of omissions in all three runs. The spread of 0.7 points at tt is therefore the scatter of this figure with the step sequence, on top of the bound of Reading length.

A waveform run of two frames a reading at tt (the body with a comb margin of 1.2 ns and `frames` set to 2, schematic) showed where the time points of a frame go. The comb takes about 36 points in each 0.5 ns (six to an 80 ps tooth), so the lead-in frame's 7 ns after the edge sent down the line took 436 points, each 1.6 ns comb of the pump's edges and the comparator about 100, and each falling edge of ref 10 to 16 points. The edge left the line 1.95 ns after its reference edge at tap 0 and 3.29 ns after it at tap 32, so the whole window ran on for 3.7 to 5 ns over a pump that only integrates. C_int ramped evenly there, and the pump's pulses ended between 0.45 ns and 0.7 ns after the reference edge on which S1 and S0 fall.

The bench therefore ends the comb over the line's edge 0.8 ns (comb_margin) after the delay that the reading's lead-in frame measured, 35 teeth at tap 0 and 52 at tap 32 at tt, 44 and 65 at ss_hot, 29 and 42 at ff_cold. The S0 edge of an S1 frame, where only the charge pulse starts, gets a comb of 1.2 ns, and the falling edge of S1 and S0 and the comparator's decision keep theirs of 1.6 ns. The run log holds the measured delay and the analysis time so far at the first stop of every reading, so the time of each part is read as a difference. At tt the power-up reset and the first lead-in frame took 45 s, and each reading with its three reset frames and the next lead-in frame 82 s to 106 s of the 411 s. Loading the matrix took 74% of the analysis time.

The table compares the bench at 9ea58eb and the present bench, both run at once on one host (8 cores shared with other helpers' ngspice runs, load average 8 to 12), one corner at a time, through `signoff sim signoff/hunker_tick.toml characterizer --corner CORNER` on the schematic.

| | tt, 9ea58eb | tt, present | ss_hot, 9ea58eb | ss_hot, present | ff_cold, 9ea58eb | ff_cold, present |
|---|---|---|---|---|---|---|
| cpu_s (analysis time) | 467.3 | 411.4 | 473.3 | 432.5 | 641.3 | 555.3 |
| Newton iterations | 121,334 | 102,210 | 123,023 | 105,924 | 173,967 | 154,717 |
| time points | 33,832 | 24,751 | 33,934 | 26,107 | 34,762 | 25,034 |
| reading_error_pct | 1.0746 | 0.7523 | 1.4050 | 1.4028 | 2.1995 | 2.2029 |
| reading_ps | 1319.5 | 1324.1 | 1712.6 | 1713.2 | 1033.3 | 1033.4 |
| direct_ps | 1333.8 | 1334.2 | 1737.0 | 1737.5 | 1056.6 | 1056.7 |
| cal_gain | 0.99977 | 0.99965 | 1.0002 | 1.0002 | 1.0001 | 1.0001 |
| cal_offset (%) | −1.2060 | −1.2047 | −0.7853 | −0.7881 | −1.6153 | −1.6152 |
| vcap_excursion_mv | 46.32 | 46.30 | 37.12 | 37.13 | 59.90 | 59.90 |
| step_mv | 49.841 | 49.844 | 40.337 | 40.338 | 64.098 | 64.098 |
| tap0_fraction | 0.088876 | 0.088776 | 0.12793 | 0.12793 | 0.060551 | 0.060551 |
| clipped_readings | 0 | 0 | 0 | 0 | 0 | 0 |
| supply_ua | 161.02 | 161.03 | 146.43 | 146.48 | 182.36 | 182.36 |

Every reading kept its count of ones and of omissions at every corner, and every end residue moved by at most 0.001 of a count. The figures are taken as the same when that holds and reading_error_pct moves by less than the 0.7 points of step-sequence scatter above, the other figures by less than 0.1%. At tt reading_error_pct moved by 0.32 points, from a tap-0 residue 0.001 of a count lower and a tap-32 residue 0.001 higher. The Newton iterations, which do not depend on the load, fell by 11% to 16%, and the time points by about a quarter. The CPU time fell by 9% to 13%. It is the weaker measure here: the CPU time an iteration changed by up to 13% between the two runs of a pair with the other helpers' runs beside them, and two runs of one unchanged dco bench side by side took 275 s and 299 s. The points taken off were cheap ones over a quiet pump, at two to three Newton iterations each, and the comb's teeth that remain cost about six points each, because ngspice restarts at a tenth of the step after every breakpoint. A first version of the shorter comb, with a margin of 1.2 ns and the 1.6 ns comb on the S0 edge of an S1 frame, took 10% to 14% of the iterations off.

### Long and mismatch runs

benches/characterizer_runs.toml adds three benches that CI does not run. They share the body with the CI bench. Run them from the project's root:

    signoff sim benches/characterizer_runs.toml characterizer_128 --corner ff_cold --out build/characterizer-128
    signoff sim benches/characterizer_runs.toml characterizer_pump_plus characterizer_pump_minus --corner tt -j 2 --out build/characterizer-mismatch

characterizer_128 reads 128 frames a reading and may take 7 hours before it times out. On a machine shared with other jobs it can take longer, so give it a patience of 3 in a configuration of your own that includes benches/characterizer_runs.toml. characterizer_pump_plus and characterizer_pump_minus read 16 frames with the charge source of the pump 2% stronger or 2% weaker than the sink. The product netlist has no mismatch parameter. Each of the two decks instead alters the multiplier of the charge source, 5.1 or 4.9 units instead of 5, in a control section of its own that runs before the body's transient (see the failure note on altering a transistor's width). Note that `--at` cannot set `frames`, because the deck's own definition comes later and wins (see the failure note on parameter order). The three decks share the body's comb laid frame by frame and its earlier end. characterizer_128 has been run on that body (see 128 frames). The two mismatch decks have not, so their figures below come from the body as it was before.

## Results

Every figure below comes from a transient of the schematic (kit devices, kit cells and wire estimates, no layout) through `signoff sim signoff/hunker_tick.toml characterizer --corner CORNER`. The 32 stages are compared with the specification's dsm_reading row (at most 5%). The bench reads 8 frames a reading, and it gave the figures below on the present netlist, beside about eight other jobs on the machine.

| Corner | reading_ps | direct_ps | reading_error_pct | cal_offset (%) | cal_gain | vcap_excursion_mv | step_mv | tap0_fraction | supply_ua | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1318.3 | 1332.7 | 1.08 | −1.22 | 1.0001 | 46.4 | 49.8 | 0.0890 | 161.0 | 1436 |
| ss_hot | 1711.7 | 1736.9 | 1.46 | −0.79 | 1.0003 | 37.1 | 40.3 | 0.1280 | 146.4 | 1413 |
| ff_cold | 1031.9 | 1056.6 | 2.34 | −1.62 | 1.0001 | 59.9 | 64.1 | 0.0605 | 182.3 | 2152 |

All three lie within their bounds at 8 frames (1.74%, 2.00% and 3.84%, see Reading length). No reading clipped. The calibration readings took 0 and 3 omissions at every corner.

With the comb laid frame by frame (see Run time) the same command read 0.75% at tt (reading_ps 1323.8, direct_ps 1333.8, cal_offset −1.21%, cal_gain 0.9996, cpu_s 1289) and 2.20% at ff_cold (reading_ps 1033.4, direct_ps 1056.6, cal_offset −1.62%, cal_gain 1.0001, tap0_fraction 0.0606, cpu_s 1736), on the schematic beside four to eight other jobs. Every reading kept its count of ones and of omissions, and no reading clipped. ss_hot was not run.

With the fixture in its own file, which puts the same elements in another order, the same command at tt read 1.07% (reading_ps 1319.5, direct_ps 1333.8, cal_offset −1.21%, cal_gain 0.9998, tap0_fraction 0.0889, cpu_s 530 with two other runs on the machine) against 1.02% (1320.6 ps and 1334.2 ps) in the CI run on commit 3205fe9. The move lies within the bench's numerical scatter (see Run time).

The first 8 frames of the 16-frame CI run read 0.54%, 1.51% and 1.80%. At ff_cold the 8-frame run's tap-32 reading started 2.7 mV lower than the CI run's, and its seventh decision came 2.4 mV below vref where the CI run's came 0.1 mV above. Its eighth frame was therefore an S0 frame instead of an S1 frame. The residue makes up the count, but an S1 frame carries about 0.004 counts more charge than an S0 frame at the same C_int, which is 0.8% of the 32 stages over 8 frames.

The tables that follow were made with 16 frames a reading, before the bench was shortened.


| Corner | reading_ps | direct_ps | reading_error_pct | cal_offset (%) | cal_gain | vcap_excursion_mv | step_mv | supply_ua | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1332.2 | 1333.8 | 0.12 | −1.24 | 1.0000 | 48.7 | 49.8 | 159.4 | 973 |
| ss_hot | 1713.8 | 1736.2 | 1.29 | −1.01 | 0.9997 | 40.1 | 40.3 | 145.6 | 948 |
| ff_cold | 1053.9 | 1057.2 | 0.31 | −1.60 | 1.0000 | 63.1 | 64.1 | 179.9 | 1174 |

The table above was run before the reset synchroniser had its asynchronous set. The present netlist was run again at tt and ff_cold through the same bench, with the results below. The runs shared their machine with about a dozen other jobs, which is why their CPU times are three to four times those of the first ones. At ff_cold the run outran the bench's 60-minute time-out once, and it was run again with a patience of 3.

| Corner | reading_ps | direct_ps | reading_error_pct | cal_offset (%) | cal_gain | vcap_excursion_mv | step_mv | supply_ua | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1325.6 | 1333.0 | 0.55 | −1.24 | 1.0003 | 48.9 | 49.9 | 159.3 | 3124 |
| ff_cold | 1053.5 | 1057.6 | 0.39 | −1.61 | 1.0000 | 63.5 | 64.1 | 179.9 | 4684 |

The tap-0 reading (0.0889) and the calibration offset are those of the first run. The reading moved by 6.6 ps, which is a third of a millivolt in the end residues of the 16-frame readings. Two short runs of the bench with two frames a reading at tt, one with the earlier synchroniser and one with the present one, took the same CPU time (635 s and 648 s) and sampled C_int within 0.14 mV of each other in every frame, so the set changes nothing in a reading but its start.

The 32 stages are 41.7 ps a stage at tt, 54.3 ps at ss_hot and 33.0 ps at ff_cold. No reading clipped. C_int stays within one count step of vref, which is at most 64 mV. With 16 frames a reading one corner took 16 to 20 minutes of one core alone. With 8 it takes about 9 to 12 minutes (see Reading length), and CI allows the bench 45 minutes because every bench runs at once there.

The characterizer draws 146 µA to 180 µA from vdd while it reads, 0.29 mW at tt. That is the vref divider (45 µA), the pump's two 25 µA sources, which run all the time and are only steered, its mirror branches and the switching of the kit cells and the replica line. bias_ref is not included.

### Error at ss_hot

At ss_hot the reading is 1.3% short. A waveform run of the first two readings at ss_hot traced it to the discharge source's turn-on. Each discharge pulse starts with a charge deficit while nsnk moves from its idle level to its conducting level, and that deficit is 1.0 fC when the pulse starts 2.2 ns after the S0 edge (tap 0) but 0.6 fC when it starts 3.9 ns after it (tap 32). The difference, 0.4 fC against 39 fC for the 32 stages, is the error. An earlier run with 20 ps steps throughout (three frames a reading) read about 1% short as well, so the time steps are not the cause. A pump whose idle nodes are held at the output voltage is expected to remove it. It is left as it is because the row has a margin of 3.7 points.

### Pump mismatch

A 2% mismatch between the charge and discharge currents must not push a zero-stage reading out of the loop's range. The two runs below use characterizer_pump_plus and characterizer_pump_minus at tt (schematic, 16 frames) as they were first written, with the charge source drawn 2% wider or 2% narrower through a subcircuit parameter. A width 2% wider gives 1.87% more current at the pump's bias. The decks now alter the multiplier instead, which gives exactly 2%. On the present netlist, characterizer_pump_plus read tap0_fraction 0.1082, cal_offset +0.67%, reading_error_pct 0.10 and no clipped reading (cpu_s 3861 on the loaded machine). characterizer_pump_minus read tap0_fraction 0.0689, cal_offset −3.07%, reading_error_pct 0.01 and no clipped reading (cpu_s 2752, the characterizer_pump_minus deck at tt through `signoff sim`, schematic). Both runs therefore reproduce the earlier figures: no reading clips, and the errors stay at a few hundredths of a percent to 0.1%.

| Run | tap0_fraction | cal_offset (%) | reading_error_pct | clipped_readings | cpu_s |
|---|---|---|---|---|---|
| pump_mismatch = +0.02 | 0.1069 | +0.57 | 0.01 | 0 | 994 |
| pump_mismatch = −0.02 | 0.0700 | −2.89 | 0.28 | 0 | 1098 |

Neither run clips, and C_int stays within one count step of vref in both. The calibration offset follows the mismatch (+1.8 and −1.7 points from the nominal −1.24%), and the tap-0 reading moves with it, from 0.089 to 0.107 and 0.070. The tap-0 reading falls by about 0.0095 for each percent of mismatch of the unfavourable sign, so it would reach 0 only at a mismatch of about 9% at tt and 6% at ff_cold, where it starts lowest (0.060).

### 128 frames

characterizer_128 repeats the ff_cold run with 128 frames a reading, to check the bound of Reading length against a long reading. The first K frames of each of its readings give a K-frame reading, and the whole 128 frames give the long-run value within 0.14% (e_128). ff_cold is the corner with the fewest counts in the 32 stages and the largest bound.

From the 8-frame and 16-frame runs at ff_cold, the run takes about 2.2 million Newton iterations, 129 frames a reading at 4,200 iterations each on top of the reset frames. That is about 2.2 hours of one core alone at 3.57 ms an iteration, and 6 to 7 hours beside eight other jobs, where an iteration took 9.8 ms to 11.0 ms in the 8-frame runs. It needs about 1.1 GB, almost all of it the kit's models, because the bench saves only the ten nets that it reads (the 8-frame and 16-frame runs peaked at 1058 MB and 1062 MB).

A seventh run, `signoff sim benches/characterizer_runs.toml characterizer_128 --corner ff_cold --out build/characterizer-128` on commit 0977a25 (the present netlist, with the fixture still inside the body), completed. It read 0.95% (reading_ps 1045.5, direct_ps 1055.5, cal_offset −1.83%, cal_gain 1.000, tap0_fraction 0.0597, no reading clipped, 15 and 61 omissions in the calibration readings) in 1,985,910 Newton iterations over 451,371 time points. It took about 8,300 s of CPU on one core, with at most three other runs beside it and none for most of its length. It was held stopped for 59 minutes while a whole CI run had the machine, and ngspice's analysis time of 11,805 s counts that pause. The first K frames of each of its readings, read with `hunker_tick.dsm` as the post script reads a whole run, give 2.19% at K = 8, 0.78% at K = 16, 0.89% at K = 32 and 0.88% at K = 64. The 8-frame figure is that of the CI bench at ff_cold (2.20%). Its reading (1033.0 ps) lies 1.2% of the 32 stages from the 128-frame reading, within e_8 = 2.30% of Reading length, so the 8-frame bench stands on this check.

## Crossings

The characterizer bench was run outside CI at crossings of passives against transistors. The crossing corners are defined in `benches/crossings/crossings.toml`, which includes the sign-off configuration and adds them, and each run is `signoff sim benches/crossings/crossings.toml characterizer --corner CORNER -j 1 --out build/crossings/characterizer_CORNER`, on the schematic with 16 frames a reading.

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_rc_low | ss | 1.71 V | 125 °C | low |
| ff_cold_rc_high | ff | 1.89 V | -40 °C | high |

| Crossing | reading_ps | direct_ps | reading_error_pct (row dsm_reading: at most 5) | cal_offset (%) | cal_gain | vcap_excursion_mv | step_mv | tap0_fraction | clipped_readings | supply_ua | cpu_s | Commit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_rc_low | 1718.5 | 1737.1 | 1.07 | −0.26 | 0.9998 | 68.9 | 72.3 | 0.1331 | 0 | 181.8 | 2967 | e62f1c4 |
| ff_cold_rc_high | 1072.0 | 1058.8 | 1.24 | −2.41 | 1.0001 | 35.3 | 36.5 | 0.0547 | 0 | 146.4 | 4844 | 77a8984 |

The netlists of both runs have the reset synchroniser with its asynchronous set. At ss_hot_rc_low the count step I T_ref / C_int, taken from the run, is 72.3 mV against 40.3 mV at ss_hot (see Results), and C_int still stays within one step of vref. The reading is 1.1% short, close to the 1.3% of ss_hot, whose cause is traced under Error at ss_hot. This run was not traced.

At ff_cold_rc_high the reading is 1.2% long, and the tap-0 reading, 0.0547, is the lowest seen so far (0.060 at ff_cold). Both runs hold the row with a margin of more than 3.7 points, and no reading clipped. This run took 80 minutes of wall time on the shared machine.

The bench then ran at the four other crossings with 8 frames a reading, on commit 4d15714, through the same command, side by side with the loop benches of a whole CI run and with each other:

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high |
| ff_hot | ff | 1.71 V | 125 °C | low |
| sf | sf | 1.8 V | 25 °C | typical |
| fs | fs | 1.8 V | 25 °C | typical |

| Crossing | reading_ps | direct_ps | reading_error_pct (row dsm_reading: at most 5) | cal_offset (%) | cal_gain | vcap_excursion_mv | step_mv | tap0_fraction | clipped_readings | supply_ua | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1682.7 | 1660.2 | 1.35 | −0.38 | 1.0001 | 35.8 | 36.7 | 0.1253 | 0 | 138.8 | 1625 |
| ff_hot | 1326.5 | 1337.9 | 0.86 | −1.45 | 0.9998 | 60.6 | 68.4 | 0.0880 | 0 | 193.7 | 1502 |
| sf | 1331.2 | 1349.0 | 1.32 | −1.82 | 0.9997 | 45.9 | 48.6 | 0.0812 | 0 | 158.0 | 1621 |
| fs | 1351.6 | 1332.8 | 1.41 | −0.38 | 0.9999 | 46.1 | 50.9 | 0.0963 | 0 | 164.0 | 1573 |

Every crossing holds the row with a margin of more than 3.5 points, and no reading clipped. The reading runs long at ss_cold and fs and short at ff_hot and sf, by at most 1.41%.
