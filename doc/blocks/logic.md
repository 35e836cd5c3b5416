# Loop logic

The loop logic runs on one clock, ref_clk, at 62.5 MHz. It turns the TDC's thermometer word into a signed phase error, filters it with a normalised proportional-integral filter and drives the 10-bit fine code of the DCO. A cycle-slip detector keeps the sign of the error right when the TDC saturates, and a small LFSR dithers the TDC's sampling edge. The sources are in `rtl/`, with `loop_logic` as the top of this part. The start-up sequencer, band search, lock detection, characterizer controller and register block will sit around it and drive its inputs.

## Timing

The TDC samples on the rising edge of ref_clk. The logic captures the word on the falling edge, 8 ns later, together with the dither code that shifted that sample. The filter updates on the next rising edge and the new fine code is applied there, so the loop delay is exactly one reference cycle. Note that the path from the falling-edge capture through the decode, the two multipliers and the adder to the fine code register has half a period (8 ns) to settle.

The dither changes on the falling edge, away from the sampling edge. The divided clock is counted by a 3-bit Gray counter in its own domain. You sample that count on the falling edge of ref_clk through a two-flop synchroniser, half a period from the locked edge, so jitter in lock never moves the count by 0 or 2. The step of the synchronised count is therefore one reference cycle behind the TDC word.

## Error decode

The error is formed in quarter TDC steps:

e = 4 (n − 16) − d

where n is the number of ones in the word (bubbles are counted, not rejected) and d is the dither code 0 to 3 that delayed the sampling edge by d/4 of a step. A positive error means that the divided edge is early, so the DCO is fast.

When the word is saturated (n = 0 or 32) and the synchronised count moved by 0 in the last reference cycle, the filter takes e = −64. When it moved by 2 to 4, the filter takes e = +64. In every other case the decoded word stands.

## Filter

The filter is a PI controller whose integrator includes the current error:

I[k] = I[k−1] − K_i g e[k]
u[k] = I[k] − K_p g e[k]

The normalisation g converts a quarter step into fine codes:

g = r N G / 4

where r is the TDC step as a fraction of the reference period (the characterizer's reading), N is the divide ratio and G is the inverse DCO gain, in fine codes per unit of frequency offset over f_ref. With K_p = 0.16 and K_i = 0.006 the closed-loop bandwidth is 2.7 MHz at nominal loop gain, and it stays between 2.0 and 4.0 MHz for loop-gain factors of 0.775 to 1.34.

The integrator saturates at codes 0 and 1023.99, so it does not wind up. The output u is saturated to the 10-bit fine code. With sigma_delta set, the fraction below the code LSB is carried to the next cycle (a first-order modulator). With sigma_delta clear, u is rounded.

The products r N G K_p / 4 and r N G K_i / 4 are formed in three registered steps. Both scales are loaded at once, on the third rising edge after the inputs last moved, when the three products are consistent, and they multiply only the errors that follow. After reset the scales are zero until that load, so you must hold the preset for at least five reference cycles after reset is released. The integrator and the fine code therefore do not step when a new normalisation arrives.

While preset is asserted, the integrator and the fine code are loaded with preset_code, and the filter holds. Reset sets both to mid-scale (512).

## Fixed-point formats

| Quantity | Signal | Format | LSB | Typical value |
|---|---|---|---|---|
| TDC step over the reference period | step_ratio | unsigned 16 bits, 20 fraction bits | 2^−20 (15.3 fs at 62.5 MHz) | 2621 (40 ps) |
| Divide ratio | ratio | unsigned 5 bits, integer | 1 | 16 |
| Inverse DCO gain | gain_inverse | unsigned 16 bits, 6 fraction bits | 1/64 fine code | 13653 (213.3 codes, 0.293 MHz a code) |
| Proportional gain | prop_gain | unsigned 16 bits, 16 fraction bits | 2^−16 | 10486 (0.16000) |
| Integral gain | int_gain | unsigned 16 bits, 16 fraction bits | 2^−16 | 393 (0.005997) |
| Proportional and integral scale | prop_scale, int_scale | unsigned 24 bits, 20 fraction bits, saturating | 2^−20 fine code a quarter step | 357853, 13411 |
| Error | error_quarter | signed 8 bits | 1/4 TDC step | −67 to +64 |
| Integrator and filter output | integrator | signed 36 bits, 20 fraction bits | 2^−20 fine code | 0 to 1023.99 |
| Fine code | fine_code | unsigned 10 bits | 1 code | 0 to 1023 |

The intermediate products keep r N as 21 bits with 20 fraction bits, r N G as 37 bits with 26 fraction bits, and its upper 27 bits (16 fraction bits) for the gain multiplications.

## Ports of loop_logic

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | reference clock |
| rst_n | in | 1 | asynchronous reset, released on ref_clk through two flops |
| div_clk | in | 1 | divided DCO clock, clocks the slip counter only |
| tdc_word | in | 32 | thermometer word from the TDC, valid at the falling edge of ref_clk |
| loop_enable | in | 1 | lets the filter update; when low the fine code holds |
| preset | in | 1 | loads preset_code into the integrator and the fine code |
| preset_code | in | 10 | integrator preset |
| sigma_delta | in | 1 | carries the fraction to the next cycle instead of rounding |
| dither_enable | in | 1 | turns the TDC dither on |
| step_ratio | in | 16 | TDC step over the reference period |
| ratio | in | 5 | divide ratio |
| gain_inverse | in | 16 | inverse DCO gain |
| prop_gain | in | 16 | K_p |
| int_gain | in | 16 | K_i |
| fine_code | out | 10 | DCO fine code, registered on the rising edge |
| dither | out | 2 | TDC dither, registered on the falling edge |
| error_quarter | out | 8 | error taken by the filter this cycle |
| slip_fast, slip_slow | out | 1 each | the synchronised count moved by 2 to 4, or by 0 |

## Testbench

`tests/rtl/loop_logic_tb.sv` is a self-checking Icarus testbench, run by `pytest tests/test_loop_logic.py`. It checks the decode of every code and dither value, both scales against their real-valued targets, the integrator and fine code after an early and a late error, a doubled normalisation that must leave the integrator still and double the next step, the mean of the shaped code, the slip substitution in both directions, saturation of the code at both ends and the timing of the dither.
