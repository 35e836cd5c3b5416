# Short run's correction at ss_hot

## Symptom

In the whole CI run on a clean clone, the loop bench at ss_hot completed its settling run (56 cycles, behavioural DCO and divider, 933 s of CPU) and its short transistor run (11 cycles from code 566 with the divided edge 46.4 ps early, 904 s of CPU), and then stopped with "the short run's code follows the phase error (correlation 0.33)". The bench printed no figure, so lock_corners, clock_duty and model_agreement have no figure at ss_hot from that run.

## Cause

The phase step was too small for the filter to answer it. The short run started one TDC step (53.8 ps) from the settled phase, at 42.3 ps or 0.79 steps on the bench's scale at the first filtered sample. The error then fell by itself to 20 to 22 ps (0.4 steps) by the sixth cycle and stayed there. An error of under one step lies within the TDC's quantisation and the dither's sweep of one step, and at ss_hot the proportional path moves the code by about 1.4 codes a TDC step (10.2 codes a step for a whole correction, times 0.135). The code therefore stayed at its preset 566 for nine cycles and went to 567 at the last one, and the correlation of +0.33 was computed on that single move.

The check's timing is right. In the whole run at tt of the same CI run, the code first moves (487 to 480) at reference edge 3, two edges after the first filtered sample at edge 1. Judged from that run's table over its first 12 cycles, the correlation is −0.917 with a lag of one cycle, −0.996 with the lag of two that the check uses, and −0.996 with three. The settling run at ss_hot gives −0.918, −0.991 and −0.983 in the same way.

## Fix

The short run now starts 1.75 TDC steps from the settled phase. The step is taken in the direction that crosses zero error, so the start lies within 1.75 steps of zero, a quarter step inside the lock window of ±2 steps that the logic's lock detector and the bench both use. The detector counts a filtered sample in its window when the error lies within ±8 quarter steps. A step of four TDC steps would lie outside that window. `short_lead` in the bench refuses a start outside the window.

The bench was then run at ss_hot through `signoff sim` (schematic, 48-cycle settling run without the characterizer). The settling run ended at code 565.8 with a mean error of −12.3 ps, so the short run started from code 566 aimed at 81.9 ps and placed its first filtered sample at 75.9 ps (1.41 steps). The code went from 566 to 564 two cycles later, the error fell to 28.6 ps by the sixth cycle and held there, and the correlation was −0.82. The short run holds its error near 29 ps, about 41 ps (0.76 steps) above the settling run's mean, and the CI run's short run held 21 ps in the same way. On the bench's scale, the phase that the logic holds in the transistor deck therefore lies about 40 ps from the one it holds in the settling deck. That offset is why a start of one step from the settled phase came so close to the phase that the short run holds.

At ff_cold the bench's short run started from code 533 at 49.6 ps (1.51 steps). The code went to 532 two cycles later, the error fell to about zero by the sixth cycle, and the correlation was −0.40. It is weaker than at ss_hot because the proportional path moves the code by only 0.6 codes a TDC step there, so the whole correction is a single code.
