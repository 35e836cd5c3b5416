# Logic

The logic of hunker_tick runs on the 62.5 MHz reference, ref_clk, apart from one counter of divided edges. It turns the TDC's thermometer word into a phase error, filters it with a normalised proportional-integral filter and drives the DCO's band and 10-bit fine code. Around the filter it holds the start-up sequencer with the band search and the DCO gain reading, the lock detector, the characterizer controller that measures the TDC step in the background, the fallback to a typical normalisation and an APB3 register block. The sources are in `rtl/`, one module a file, and `hunker_tick_logic` is the top. It is the module that goes through synthesis, that the logic bench drives against the model and that the transistor loop deck runs through d_cosim.

| Module | Function |
|---|---|
| `hunker_tick_logic` | Top, both reset synchronisers, word capture and slip rule |
| `apb_registers` | APB3 slave on its own reset, with range checks, pslverr and sticky status bits |
| `sequencer` | States RESET to LOCKED and SEARCH_FAILED, divider ratio, band and preset of the filter, cancellation of the counts in flight |
| `divided_counter` | 10-bit Gray counter of div_clk, read through two flops on the falling edge |
| `edge_window` | Divided edges over a window, after four dead cycles, as a plain and a weighted count |
| `band_search` | Binary search of the band at ratio 8, a comparison with the nearer neighbour, and a count at the end code of an end band that misses at mid-code |
| `gain_reader` | Counts at two codes around the predicted lock code, inverse gain and preset code |
| `serial_divider`, `serial_multiplier` | One bit a cycle, for the gain reader and the characterizer controller |
| `lock_detect` | Lock, loss of lock on a slip, saturated words or a fine code at either end |
| `characterizer_control` | Readings of the characterizer, calibration checks and the step ratio |
| `fallback` | Step ratio of the filter, last good reading, STATUS.fallback and STATUS.provisional |
| `tdc_decode`, `dither_source`, `loop_filter` | Error decode, TDC dither and the PI filter |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | 62.5 MHz reference, also the APB clock (pclk), so the bus needs it running |
| rst_n | in | 1 | Reset of the PLL, asynchronous, released on the rising edge of ref_clk through two flops. It leaves the register block and the bus alone |
| presetn | in | 1 | Reset of the register block (the APB reset), asynchronous, released on the rising edge of ref_clk through two flops |
| div_clk | in | 1 | Divided DCO clock, clocks the divided counter only |
| tdc_word | in | 32 | Thermometer word of the TDC, valid at the falling edge of ref_clk |
| chr_bit | in | 1 | Characterizer bit (see the characterizer guide, Timing) |
| psel, penable, pwrite | in | 1 each | APB3 control |
| paddr | in | 8 | Byte address, word aligned |
| pwdata | in | 32 | Write data |
| prdata | out | 32 | Read data |
| pready | out | 1 | Always high, so every transfer takes its access phase only, also while either reset is held |
| pslverr | out | 1 | Refused write or unknown address, during the access phase, decoded from the bus inputs alone |
| band | out | 5 | DCO band, changes on the rising edge |
| fine_code | out | 10 | DCO fine code, changes on the falling edge |
| divide_ratio | out | 5 | Divider ratio, 8 during the band search and the gain reading and N otherwise |
| dither | out | 2 | TDC dither, changes on the falling edge |
| tap | out | 1 | Characterizer tap, 0 for tap 0 and 1 for tap 32 |
| cal_omit | out | 1 | Characterizer omission request |
| int_reset | out | 1 | Characterizer integrator reset |
| locked | out | 1 | STATUS.lock |
| fallback | out | 1 | STATUS.fallback |

## Parameters

The reset value of every register is a parameter of the top, and the defaults are the product's. A wrapper can therefore start the logic in manual mode with its band, preset code and normalisation, as the transistor loop deck does, with no register write.

| Parameter | Default | Function |
|---|---|---|
| CTRL_RESET | 32'h0000_000F | CTRL after reset (enable, tracking, dither, shaping) |
| RATIO_RESET | 16 | N |
| NORM_TYP_RESET | 2621 | Typical step ratio (40 ps a stage) |
| GAINS_RESET | {16'd524, 16'd8847} | K_i = 0.008 and K_p = 0.135 |
| WINDOWS_RESET | 32'h0461_0104 | Windows of 32, 32, 128, 192 and 32 cycles |
| MANUAL_BAND_RESET | 16 | Manual band |
| MANUAL_PRESET_RESET | 512 | Manual preset code |
| MANUAL_STEP_RESET | 2621 | Manual step ratio |
| MANUAL_GAIN_RESET | 13653 | Manual inverse gain, also the nominal gain of the prediction |
| FRAMES_LOG2 | 13 | Frames of a characterizer reading, 2^13 = 8192. A bench may lower it to get readings sooner |

## Registers

Every register is 32 bits wide at a word-aligned byte address. Bits outside the fields read as 0 and are ignored on a write. A write with a field outside its legal range is refused: pslverr is asserted in its access phase, STATUS.write_refused is set and every register keeps its value. Writes to READOUT, READOUT_NORM and to an unknown address are refused the same way, and a read of an unknown address returns 0 with pslverr.

The register block runs on presetn, which sets the writable fields and the sticky bits to the values in the Reset column. The read-only fields of STATUS, READOUT and READOUT_NORM follow the PLL and its own reset, rst_n. The bus answers every transfer without wait states, also while rst_n is held, as long as ref_clk runs. Transfers made while presetn is held or in the two cycles of its release are answered but not stored. rst_n resets the PLL and not the registers, so the following holds while it is held:

| Field | What a read returns while rst_n is held |
|---|---|
| CTRL, RATIO, NORM_TYP, GAINS, WINDOWS, MANUAL, MANUAL_NORM | The last value written, or the reset value |
| STATUS.reading_out_of_range, calibration_failed, write_refused | As before the assertion (the sticky bits belong to the register block) |
| STATUS.lock, band_search_failed, gain_read_failed | 0 |
| STATUS.fallback | Bit 5 of the parameter CTRL_RESET, 0 by default |
| STATUS.provisional | 1 |
| STATUS.state | 0 (RESET). In automatic mode it stays RESET after the release until the sequencer enters BIAS_WAIT on the third rising edge of ref_clk |
| READOUT, READOUT_NORM | The band, fine code, step ratio and inverse gain that the PLL holds in reset |

Writes are checked and stored as at any other time, and a refused write sets pslverr and STATUS.write_refused. A RATIO write made while rst_n is held is taken when the sequencer leaves BIAS_WAIT, as is one made during BIAS_WAIT (see Sequence). Write RATIO before you release rst_n, and the PLL locks at the new N with the bias wait whole.

| Address | Register | Bits | Field | Reset | Legal range |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | enable, clear holds the sequencer in RESET | 1 | any |
| | | 1 | tracking, good readings replace the step ratio | 1 | any |
| | | 2 | dither of the TDC sampling edge | 1 | any |
| | | 3 | shaping, first-order shaping of the code fraction | 1 | any |
| | | 4 | manual, band, preset and normalisation from MANUAL and MANUAL_NORM | 0 | any |
| | | 5 | force_fallback | 0 | any |
| 0x04 | RATIO | 4:0 | N. A write while rst_n is held or in BIAS_WAIT is taken when BIAS_WAIT ends | 16 | 14 to 18 |
| 0x08 | NORM_TYP | 15:0 | typical step ratio, 2^-20 of T_ref | 2621 | 983 to 5898 (15 ps to 90 ps a stage) |
| 0x0C | GAINS | 15:0 | K_p, 2^-16 | 8847 | 1 to 32767 |
| | | 31:16 | K_i, 2^-16 | 524 | 0 to 8191 |
| 0x10 | WINDOWS | 5:0 | bias wait, units of 8 cycles | 4 | 1 to 63 |
| | | 11:6 | band search window | 4 | 2 to 24 |
| | | 17:12 | comparison window | 16 | 2 to 24 |
| | | 23:18 | gain window | 24 | 2 to 24 |
| | | 29:24 | lock count | 4 | 1 to 63 |
| 0x14 | MANUAL | 4:0 | band | 16 | any |
| | | 25:16 | preset code | 512 | any |
| 0x18 | MANUAL_NORM | 15:0 | step ratio | 2621 | 983 to 5898 |
| | | 31:16 | inverse gain, 1/64 code | 13653 | 1 to 65535 |
| 0x1C | STATUS | 0 | lock | 0 | read only |
| | | 1 | provisional, no good reading since reset | 1 | read only |
| | | 2 | fallback | 0 | read only |
| | | 3 | reading_out_of_range, sticky | 0 | write 1 to clear |
| | | 4 | calibration_failed, sticky | 0 | write 1 to clear |
| | | 5 | write_refused, sticky | 0 | write 1 to clear |
| | | 6 | band_search_failed, the target lies beyond the end band's whole fine range (last search) | 0 | read only |
| | | 7 | gain_read_failed, the count did not rise between the two gain codes (last search) | 0 | read only |
| | | 10:8 | state (0 RESET, also while rst_n is held, 1 BIAS_WAIT, 2 BAND_SEARCH, 3 GAIN_READ, 4 PRESET, 5 TRACK, 6 LOCKED, 7 SEARCH_FAILED) | 0 | read only |
| 0x20 | READOUT | 4:0 | band | | read only |
| | | 25:16 | fine code | | read only |
| 0x24 | READOUT_NORM | 15:0 | step ratio in use | | read only |
| | | 31:16 | inverse gain in use | | read only |

The windows are limited to 192 cycles because the divided counter holds 10 bits. At ratio 8 and the fastest band (2.6 GHz) the count moves by 5.2 edges a cycle, which makes 998 edges in 192 cycles.

## Sequence

After reset the sequencer is in RESET and moves to BIAS_WAIT on the next edge while CTRL.enable is set. BIAS_WAIT lasts the bias window (32 cycles, 0.5 µs) with the divider at N and the code at mid-scale. When it ends, the characterizer controller starts, and it runs from then on, whatever the sequencer does.

BAND_SEARCH sets the divider to 8 and the fine code to 512 and searches the band from the top bit down. Each trial band is counted over the band window (32 cycles), and it is kept if it gave at least N divided edges every 8 cycles, because a higher band is slower. The chosen band and its neighbour on the other side of the target are then counted over the comparison window (128 cycles), and the band whose count lies nearer the target of N edges every 8 cycles is kept, the chosen band on a tie.

An end band can miss the target at mid-code and still reach it within its fine range (band 31 runs at 898.8 MHz at mid-code at ff_cold, where N = 14 asks for 875 MHz). When the search ends on band 31 counting above the target, or on band 0 counting below it, it therefore counts that band once more over the comparison window at the end code nearest the target (0 for band 31, 1023 for band 0). STATUS.band_search_failed is set only when this count still misses the target on the same side. The sequencer then enters SEARCH_FAILED and holds there with the end band, the end code and the divider at N, the filter held and LOCKED low, until a RATIO write or a clear of CTRL.enable. The extra window costs 133 cycles (2.1 µs) in the starts that need it.

GAIN_READ keeps the divider at 8. It predicts the lock code from the comparison count with the inverse gain of MANUAL_NORM (a serial product and a serial division), clamps it to 205 to 818 and counts over the gain window (192 cycles) at 205 codes below and above it (±20% of the range). The inverse gain is 410 codes over the difference of the two rates, and the preset code is interpolated between the two rates to the rate of N f_ref.

A plain count over 192 cycles differs by only 30 to 50 edges between the two codes, so a quantisation of one count would be 2% to 3% of the difference. The gain reader therefore takes a weighted count instead. It samples the divided count on each of the W cycles of the window and sums the samples of the second half less those of the first, which gives the rate times (W/2)^2. The phase at each sample is quantised, but these errors average over the window. In a logic bench run with stand-in model parameters (invented curves, not yet those of the block benches), the inverse gain came within 0.3% of the model's chord in every cold start and ratio change. A difference that is not positive sets STATUS.gain_read_failed, and the sequencer then goes on with the nominal gain and the predicted code.

PRESET restores N, loads the preset code into the integrator and the fine code and waits until two dead cycles have passed and the filter holds the normalisation of the new inputs. TRACK then closes the loop with the last good step ratio, or NORM_TYP with STATUS.provisional set while no reading has landed since reset. LOCKED follows after the lock count (32 cycles) of filtered samples with |error| ≤ 2 steps and exactly one divided edge in the cycle.

The window of two steps serves acquisition alone. In lock the DCO's phase noise crosses it several times a millisecond at the noise level where the jitter row is met, so LOCKED is dropped only on a real loss: a cycle with 0 or 2 or more divided edges (a slip), 4 saturated TDC words in 16 cycles, or a fine code at 0 or 1023. After a slip or saturated words with the fine code inside its range, the sequencer returns to TRACK and the loop pulls in from its present band and code, with no new search. A pull-in that moves the fine code more than 205 codes (a fifth of the range, at least one band step) from where TRACK began gives up and searches again, because the band search then reaches the new frequency sooner than the integrator's slew. The sequencer judges this, and takes the start of a pull-in after a loss of lock, from a copy of the fine code taken on each rising edge, so it gives up one reference period after the code strays and bounds a pull-in around the code of one period before the loss.

The sequencer goes back to BAND_SEARCH on any of the following:

| Event | States |
|---|---|
| An accepted write to RATIO, even of the same value | BAND_SEARCH, GAIN_READ, PRESET, TRACK, LOCKED, SEARCH_FAILED |
| A fine code at 0 or 1023 for 4 cycles | TRACK |
| A fine code more than 205 codes from where TRACK began | TRACK |
| A fine code at 0 or 1023 | LOCKED |

Every restart cancels the count windows, the serial products and divisions and the done pulses of the band search and the gain reader in the cycle in which it is decided. A count window that ends, or a done pulse that arrives, in the cycle of the restart or the one after it is therefore never used by the new search. A RATIO write made while rst_n is held, in RESET or in BIAS_WAIT is stored and used by the search that follows, and it leaves the bias wait whole. The sequencer sets the divider to RATIO when it enters BIAS_WAIT. The step ratio of the last good reading and the characterizer's progress survive every restart. Clearing CTRL.enable holds the sequencer in RESET with the divider at N and the code at mid-scale, and setting it again starts from BIAS_WAIT.

### Manual mode

With CTRL.manual set, the sequencer goes from RESET straight to PRESET, and every restart goes to PRESET too. PRESET then loads MANUAL.band, MANUAL.preset and N, and the filter takes the step ratio and the inverse gain of MANUAL_NORM (NORM_TYP replaces the step ratio in fallback). The characterizer controller starts at the same time. MANUAL is read when PRESET is entered, so you apply a new manual band or preset with a write to RATIO.

When CTRL_RESET sets enable and manual, the sequencer, the band, the fine code, the integrator and the whole normalisation pipeline of the filter leave reset with the manual values, so the loop is closed from the first filtered sample. Count rising edges of ref_clk from the first one after rst_n is released (edge 1). The internal reset is released at edge 2. The fine code is MANUAL_PRESET_RESET from the assertion of rst_n. The TDC sample of edge 2 is captured on the falling edge 2.5 and is the first filtered sample, and its code is registered on the falling edge 3.5, so the loop is closed 3.5 reference cycles after the release. The top-level testbench checks these edges.

### Characterizer readings

The controller makes readings of 8192 frames in a fixed order: tap 0 with one S0 pulse omitted in 8, tap 0 with one omitted in 4, tap 0 and tap 32. It holds int_reset high for 40 cycles before the first reading and for 16 cycles between readings, and it changes tap only while int_reset is high. A set of four readings takes about 131 200 cycles (2.1 ms).

The frame timing is that of the characterizer guide. The controller counts edges from the rising edge r that lowers int_reset. On edge r + 4f it adds one omission owed for frame f when f − 1 is a multiple of 8 (or 4), and it drives cal_omit high for frame f while an omission is owed. On edge r + 4f + 1 it takes s(f−1) from chr_bit, counts it, and counts the omission of frame f as taken, one less owed, if cal_omit was high and s(f−1) was 0. Frame 0 is never omitted and no request is made after the last frame. The reading at one in 8 therefore asks for 1024 omissions, and it takes all of them as long as enough frames select S0, as in the controller's testbench cases, whose tap-0 readings lie between 0.06 and 0.32.

From the counts the controller forms the same quantities as the delta-sigma calibration arithmetic (`hunker_tick/dsm.py`), multiplied out so that no division is needed, with y the ones and w the omissions of a reading and K the frames:

| Check | Integer form | Window |
|---|---|---|
| Omission spread | w_high − w_low | at least K/16 |
| Offset c | c K (w_high − w_low) = (y_high − y_low)(K − w_low) − (K − y_low)(w_high − w_low) | \|c\| ≤ 1/16 of a count |
| Calibration gain | (y_high − y_low) K against (K − y0 + c K)(w_high − w_low) | within 1/16 of 1 |
| 32 stages | step ratio = (y32 − y0) × 2^20 / (32 K), that is 4 (y32 − y0) | 983 to 5898 |

A reading that passes every check is a good reading. It replaces the step ratio of the filter when CTRL.tracking is set and the loop is in automatic mode, and clears STATUS.provisional. A reading whose calibration fails sets STATUS.calibration_failed, and a step ratio out of range sets STATUS.reading_out_of_range. Either flag, like CTRL.force_fallback, sets STATUS.fallback, and the filter then uses NORM_TYP until you clear the flag and CTRL.force_fallback. The three products are formed by a serial multiplier and the checks one adder a cycle, about 55 cycles after the last reading.

## Timing

The TDC samples on the rising edge of ref_clk. The logic decodes the word in the half period that follows and captures the signed error on the falling edge, 8 ns later, together with the dither code that shifted that sample. The sense flops settle within about 1.9 ns of the rising edge at ss_hot (the TDC guide), and the constraints allow them 2.0 ns. The filter registers the new fine code on the next falling edge, so the path from the captured error through the proportional product and one adder has a whole period, and the loop delay is 1.5 reference cycles. The slip rule selects among the code and integrator formed in parallel for the error and for full scale of either sign, after their adders and clamps, so the divided count's conversion and step do not lie on the error's path. Every register of the filter, its normalisation pipeline included, runs on the falling edge. The lock detector also runs on the falling edge, one period behind the capture.

The dither changes on the falling edge, away from the sampling edge. The divided clock is counted by a 10-bit Gray counter in its own domain and sampled on the falling edge of ref_clk through two flops, half a period from the locked edge, so jitter in lock never moves the count by 0 or 2. The step of the synchronised count is one reference cycle behind the TDC word. The sequencer, the register block, the band search, the gain reader and the characterizer controller run on the rising edge. The band, the divider ratio and the characterizer's inputs therefore change on the rising edge, and the fine code on the falling edge.

The three products of the normalisation are multicycle paths of two periods. The stage counter loads r N G two falling edges after the held inputs last moved and the two gain products two falling edges after r N G, and it restarts whenever the inputs move, so no product is loaded from operands that changed within two periods. The constraints declare these paths with that reason.

Both resets are asserted asynchronously and released synchronously on the rising edge, each through its own two flops. The divided counter releases its own reset through two more flops on div_clk, so it starts counting two divided edges after the rest of the logic. pready is a constant and pslverr a decode of psel, penable, pwrite, paddr and pwdata, so no reset reaches either. The STATUS read data does follow the assertion of rst_n at once, so a STATUS read whose access phase ends at the assertion may return the value from either side of it. Every output is defined from the first clock edge after the assertion of either reset, and the reset test checks this on every edge.

## Timing estimate

`make synth-estimate` (`flow/estimate.sh`) synthesises `rtl/*.sv` with read_slang and the stock OpenROAD-flow-scripts recipe for sky130hd (Kogge-Stone carry map, abc_speed), with SYNTH_ARGS = -noabc, mapped to the corner's own Liberty file, and lets OpenROAD repair the netlist without placement, with negligible wire RC, ideal clocks and a 5% derate early and late, under `flow/hunker_tick_logic.sdc`: ref_clk at 16 ns, div_clk at 3 ns, the TDC word 2.0 ns after the rising edge, chr_bit a fifth of the period after the falling edge, and the filter's three normalisation products as multicycle paths of two periods. It is an estimate and not the flow; placement and routing will add wire delay.

`make synth-estimate` on the RTL of this guide (commits 48184e1 at ss_100C_1v60 and d2337d5 at ff_n40C_1v95, the same RTL and constraints, one corner a run with `CORNERS` set), run beside other jobs on a host of 8 cores:

| Corner | ref_clk setup | ref_clk hold | div_clk setup | div_clk hold | Failing endpoints | CPU |
|---|---|---|---|---|---|---|
| ss_100C_1v60 | +0.000 ns | +0.326 ns | +0.788 ns | +0.648 ns | 0 | 60 s synthesis, 8 s STA |
| ff_n40C_1v95 | +3.776 ns | +0.101 ns | +2.307 ns | +0.195 ns | 0 | 56 s synthesis, 9 s STA |

The worst path at ss_100C_1v60 runs from the captured error into the filter's shaping residue, a whole period, and the decode in its half period, from tdc_word to the falling-edge capture, has 0.040 ns to spare. The register block's reset touches neither path, but the netlist differs and the repair stops once no endpoint fails, so these slacks move from build to build. An estimate of the RTL of 9ea58eb, run on the same host a few minutes apart, gave +0.017 ns with the worst path ending in the integrator and no decode path among the ten worst. The note on the loop filter's path at the slow corners gives the fixes that led here.

## Error decode

The error is formed in quarter TDC steps:

e = 4 (n − 16) − d

where d is the dither code 0 to 3 that delayed the sampling edge by d/4 of a step and n is the position of the thermometer's edge. Each bit is first replaced by the majority of itself and its two neighbours, with ones below bit 0 and zeros above bit 31, which removes single bubbles. n is then one more than the index of the highest one, or 0 for an empty word. A clean thermometer word gives its count of ones. The logic finds the highest one of the filtered word and of the word moved up a bit over a one (n below 32) in parallel, each as the OR of the indices of the ones with no one above them, and forms e without an adder: its two low bits are −d mod 4 and its upper six n − 16 for d = 0 and n − 17 otherwise. A positive error means that the divided edge is early, so the DCO is fast.

When the word is saturated (n = 0 or 32) and the synchronised count moved by 0 in the last reference cycle, the filter takes e = −64. When it moved by 2 or more, the filter takes e = +64. In every other case the decoded word stands.

## Filter

The filter is a PI controller whose code takes the integrator before the current error:

I[k] = I[k−1] − K_i g e[k]
u[k] = I[k−1] − (K_p + K_i) g e[k]

Since I[k−1] = I[k] + K_i g e[k], the code is u[k] = I[k] − K_p g e[k], the controller whose integrator includes the current error, so the loop's transfer is that of K_p and K_i. The integral term reaches the code one cycle after the proportional one, which keeps the integrator's adder and clamp off the path to the code.

The normalisation g converts a quarter step into fine codes:

g = r N G / 4

where r is the TDC step as a fraction of the reference period (the characterizer's reading), N is the divide ratio and G is the inverse DCO gain, in fine codes per unit of frequency offset over f_ref. The product gains are K_p = 0.135 and K_i = 0.008 for the loop delay of 1.5 cycles. The loop budget puts the closed-loop bandwidth at 2.7 MHz at nominal loop gain and between 2.02 and 3.93 MHz for loop-gain factors of 0.775 to 1.34, with 47° to 52° of phase margin over 0.55 to 1.8. These are design figures, and the model's bandwidth and margin rows check them.

The integrator saturates at codes 0 and 1023.99, so it does not wind up. The output u is saturated to the 10-bit fine code. The proportional path and the output carry 12 fraction bits below the code LSB, which sets the proportional scale to 0.03% at the typical registers. With CTRL.shaping set, this fraction is carried to the next cycle (a first-order modulator). With it clear, u is rounded.

The inputs of the normalisation are taken and then held on two falling edges. The product r N G is then formed over two periods, and r N G K_p and r N G K_i over the next two, each on its own multiplier. The sequence starts again whenever the inputs move. All three scales, the proportional, the integral and their rounded sum, are loaded at once on the fifth falling edge after the held inputs last moved, when the products are consistent, and they multiply only the errors that follow. The integrator and the fine code therefore do not step when a new normalisation arrives, and a new step ratio from the characterizer is taken between two code updates. A change of the inputs on a rising edge reaches the scales 6.5 cycles later. The products leave reset with the values of the reset inputs, so they need no settling after reset.

While the sequencer presets the filter, the integrator and the fine code are loaded with the preset code and the filter holds.

## Fixed-point formats

| Quantity | Signal | Format | LSB | Typical value |
|---|---|---|---|---|
| TDC step over the reference period | step_ratio | unsigned 16 bits, 20 fraction bits | 2^−20 (15.3 fs at 62.5 MHz) | 2621 (40 ps) |
| Divide ratio | ratio | unsigned 5 bits, integer | 1 | 16 |
| Inverse DCO gain | gain_inverse | unsigned 16 bits, 6 fraction bits | 1/64 fine code | 13653 (213.3 codes, 0.293 MHz a code) |
| Proportional gain | prop_gain | unsigned 16 bits, 16 fraction bits | 2^−16 | 8847 (0.13499) |
| Integral gain | int_gain | unsigned 16 bits, 16 fraction bits | 2^−16 | 524 (0.007996) |
| Proportional and integral scale | prop_scale, int_scale | unsigned 24 bits, 20 fraction bits, saturating | 2^−20 fine code a quarter step | 301919, 17882 |
| Scale of the code's error term | direct_scale | unsigned 16 bits, 12 fraction bits, the sum of both scales rounded, saturating | 2^−12 fine code a quarter step | 1249 |
| Error | error_quarter | signed 8 bits | 1/4 TDC step | −67 to +64 |
| Integrator | integrator | unsigned 30 bits, 20 fraction bits | 2^−20 fine code | 0 to 1023.99 |
| Filter output | shaped | signed 25 bits, 12 fraction bits | 2^−12 fine code | |
| Fine code | fine_code | unsigned 10 bits | 1 code | 0 to 1023 |
| Divided count | count | unsigned 10 bits, Gray in the div_clk domain | 1 edge | |

The intermediate products keep r N as 21 bits with 20 fraction bits, r N G as 37 bits with 26 fraction bits, and its upper 27 bits (16 fraction bits) for the gain multiplications. The typical scales are those of the default registers.

## Testbenches

| Test | What it checks |
|---|---|
| `tests/test_loop_logic.py` | `tdc_decode`, `dither_source` and `loop_filter` alone and `hunker_tick_logic` in manual mode, in Icarus: the decode of every code and dither value, both scales against their real-valued targets, the integrator and code after an early and a late error, a doubled normalisation that leaves the integrator still for 6.5 cycles and doubles the next step, the mean of the shaped code, saturation and the clamp of the integrator at both ends, the dither source's period and the count of each value in it. Through the top, the 1.5-cycle delay from the sample to the code, the slip rule in both directions, saturated words with one divided edge a cycle and the timing of the dither |
| `tests/test_filter_kat.py` | `loop_filter` and `tdc_decode` in Icarus against `model/filter.py` on one generated sequence: 5017 cycles of errors with slips, presets, shaping on and off, four normalisations (the largest registers among them) and both ends of the code, where every fine code and integrator value must agree and every settled scale must equal the model's, and 4000 words with up to three flipped bits, where every decoded error and saturation flag must agree |
| `tests/test_logic_blocks.py` | `hunker_tick_logic` in Icarus with a DCO and divider model: the manual start edge by edge, refusal and acceptance of writes at the ends of every range, the sticky bit, the band search and gain reading against the model, restarts on RATIO writes, the forced fallback and the enable bit. The lock detector alone: lock after exactly 32 samples at the edge of the window, a restart of the count on one sample outside it, lock held with every sample outside two steps, loss on the fourth saturated word in 16 cycles but not on three and without a request for a new search, loss on a slip and on a code at either end with that request, and the saturated code after 4 cycles but not 3. The characterizer controller against a behavioural delta-sigma loop, with 1024-frame readings: every counted bit and omission, the omissions owed, and the verdict and step ratio against the calibration arithmetic of `hunker_tick/dsm.py` for a nominal line, a 10% pump offset, 10 ps and 100 ps stages and a late tap 0 |
| `tests/test_logic_blocks.py::test_divided_counter` | `divided_counter` in Icarus against a plain count of divided edges, a divided clock of 2.6 GHz / 8 beside the 62.5 MHz reference for five wraps of the 10-bit count: the Gray register on every divided edge, and the synchronised count and its step on every falling reference edge |
| `tests/test_model_startup.py` | `gain_reader` in Icarus against `model/startup.py`: the codes and cycles of both windows, the inverse gain and the preset code, in six cases: typical, a wrapping count, a low count above the target, no slope, a saturated quotient and a saturated divisor |
| `tests/test_logic_reset.py` | The reset test below, at three seeds, and its wrapper with one undriven output that must be counted |
| `tests/test_logic_synth.py` | Yosys with read_slang reads `rtl/*.sv`, runs `synth -top hunker_tick_logic` and `check -assert`, and reports the cell count |

The reset test (`tests/rtl/logic_reset_tb.sv`, run by `hunker_tick/reset_test.py`) asserts rst_n and presetn together and samples every output bit after each edge of ref_clk, from the first rising edge after the assertion through the cycles that follow (400 in the logic bench, 300 in the pytest) with random inputs, random APB transfers and a divided clock at a random rate. A third of the way in it pulses presetn alone for four cycles, and two thirds of the way in rst_n alone. It counts the bits that are x or z, and any count above zero fails. `python -m hunker_tick.reset_test` prints the count as `reset_unknowns`.

Generic synthesis (`pytest tests/test_logic_synth.py`, Yosys internal cells, no kit library) gives 22 164 cells on the RTL of this guide. The filter's three dedicated multipliers of the normalisation and the parallel sums for the slip account for much of the growth from the 15 614 cells of the first filter; the share of each block was not counted.
