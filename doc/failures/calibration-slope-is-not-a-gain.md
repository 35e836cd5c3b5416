# The calibration slope is not a gain

## What was seen

The plan calibrated the characterizer as the reference paper does ("An On-Chip Self-Characterization of a Digital-to-Time Converter by Embedding it in a First-Order ΔΣ Loop", section II.B): readings at two omission settings give a line of counts against the known delay N/(M+N), and the tap readings are divided by its slope. Applied to the first schematic run at tt (16 frames a reading), that arithmetic read the 32 stages as 1480 ps against 1332 ps measured directly on the line, 11% high. Dividing instead by the line's value at one whole reference period (slope plus intercept) read 1352 ps, 1.5% high.

## Cause

In the paper the DTC is taken out of the loop while it calibrates. Here the replica line stays in the path, because its ports carry no bypass. An omitted S0 pulse then removes a discharge of T_ref − Δ0, where Δ0 is the fixed delay ahead of tap 0, not a whole T_ref. The slope is therefore 1 − Δ0/T_ref (0.904 at tt), whatever the pump does. Slope plus intercept is 1 + c, where c is the pump's excess charge in a frame as a share of one count, so dividing by it imports the pump mismatch into the reading.

Neither correction is needed for the tap difference. A count and a delay are both discharge times of the same sink current, so the reference period is the unit of the reading exactly, and c adds equally to both tap readings.

## Fix

The calibration now yields the offset c and the fixed delay Δ0, which is what it can tell apart. Both tap readings are corrected by c before they are subtracted, and the tap-0 reading is checked against the calibration line: cal_gain, the slope over 1 − Δ0/T_ref taken from the tap-0 reading, is 1 when they agree (0.9999 at tt). The count unit stays one reference period only if the rising edges of S1 and S0 reach the line exactly one period apart, so S1 passes through the same two gates as S0 on its way to the mux.
