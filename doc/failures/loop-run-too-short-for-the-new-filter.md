# Loop run too short for the filter's 1.5-cycle delay

## Symptom

With the filter's new timing (code registered on the next falling edge, gains 0.135 and 0.008), the loop model run from the loop bench's presets at tt (band 15, preset 487, TDC step 41.20 ps, 400.8 kHz a code) settled from the 300 ps start error with an undershoot to −84.6 ps, 2.05 TDC steps, 16 cycles after the first filtered sample. It stayed outside the lock window of ±82.4 ps until cycle 17. The bench's 46-cycle run, sized for the settling of 6 to 7 cycles of the earlier filter, would then have ended with about 27 cycles in lock, short of the 32 that lock_typical needs.

## Cause

The half cycle of added loop delay lowers the phase margin. The integral path, which gathers the whole 300 ps of the start during the first cycles, carries the phase past zero, and the integral gain of 0.008 brings it back only slowly. The same model run gives a least value of −93.7 ps at ss_hot (lock window ±107.7 ps, in lock from cycle 6) and −33.8 ps at ff_cold (window ±65.7 ps, in lock from cycle 12). These are model figures from the loop bench's readings of the earlier runs, before the transistor runs with the new logic.

## Fix

The whole run now holds one preset cycle, 20 cycles to settle and 32 in lock, 53 reference cycles in all, and the settling run of the two-run form 56. The lock rows are judged at the end of these runs.
