# Both calibration readings took the same number of omissions

## What was seen

The characterizer bench with the charge source 2% strong (characterizer_pump_plus at tt) ran to the end, but its post script stopped with "the two calibration readings have the same omission fraction". The readings at one request in 8 and one in 4 had both taken exactly 2 omissions in their 16 frames, so no calibration line could be drawn. Nothing had clipped: the tap readings were 0.107 and 0.190 and the 32 stages read within 0.1% of the direct delay.

## Cause

A request omits an S0 pulse only in a frame that selects S0. The bench drives cal_omit from fixed sources, not from the logic's count of omissions owed, so a request that meets an S1 frame is lost. In 16 frames one in 4 makes only 4 requests, and with the pump's extra charge two of them met S1 frames.

## Fix

The fourth reading now requests an omission in every other frame (one in two). On the ideal loop, over tap-0 readings from 0.03 to 0.25, pump offsets of ±4% and a range of start voltages, one in two always yields 3 omissions or more in 16 frames and one in 8 yields 2 at most (tests/test_dsm.py holds this case). The product is not affected as long as the logic keeps a count of omissions owed and repeats a lost request, as the characterizer page asks.
