# Short run's correction at ss_hot

## Symptom

In the whole CI run on a clean clone, the loop bench at ss_hot completed its settling run (56 cycles, behavioural DCO and divider, 933 s of CPU) and its short transistor run (11 cycles from code 566 with the divided edge 46.4 ps early, 904 s of CPU), and then stopped with "the short run's code follows the phase error (correlation 0.33)". The bench printed no figure, so lock_corners, clock_duty and model_agreement have no figure at ss_hot from that run.

## Cause

Not found yet. The sign check correlates the code's move from its preset with the filter's response to the measured errors, lagged by the filter's delay. A short run at tt made outside signoff from a lead of one TDC step gave −0.58, the right sign. At ss_hot the start lies one TDC step (53.8 ps) from the settled phase, close to the TDC's own step and its dither, so six or so filtered samples may be too few for the correlation to show the sign. The lag that the check assumes and the cycle at which it starts counting must also be checked against the logic's timing in the deck (first filtered sample at reference edge 1, code at edge k answering the error of edge k − 2).

## Fix

Open. The next steps are to judge the short run's table offline with the check's lag and start varied by one cycle, and to start the short run further from the settled phase (two or three TDC steps) so that the correction stands above the quantisation.
