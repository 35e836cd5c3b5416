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
