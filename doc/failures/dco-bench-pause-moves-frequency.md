# A paused transient read a different frequency

## What was seen

To end each dco bench transient at its last timed edge, a trial version paused the transient with `stop when time > T` at an estimate of the second rising edge after 3 ns, measured what it had, set a new pause from the measured period and resumed, until the last timed edge was in. At tt, on the schematic, band 31 at code 0 read 528.84 MHz against 529.26 MHz from the same point run through its whole window (-0.08%), band 15 at code 512 read 1015.33 MHz against 1015.24 MHz, and one pause at 7 ns alone, resumed to the end, moved band 31 to 529.41 MHz (+0.03%).

## Cause

A pause and `resume` do not continue the same sequence of time points. The points after the pause differ from those of an uninterrupted run, and at 50 steps a period the measured frequency moves with the time grid by a few hundredths of a percent (band 0 at code 1023 read 2030.64 MHz at 50 steps a period, 2031.64 MHz at 57 and 2032.35 MHz at 69).

## Fix

The bench ends each four-period transient with ngspice's `autostop` instead. A `.meas` line that repeats the control section's measure of the last timed edge ends the transient at the first time point after that edge, without a pause, so every time point up to the edge is that of the whole window. The three points above read 2031.64 MHz, 529.263 MHz and 1015.24 MHz with and without it, to the last printed digit.
