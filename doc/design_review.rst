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
