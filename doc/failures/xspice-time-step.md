# Loop deck three times slower with the logic in it

## Symptom

A 64 ns piece of the transistor loop took 570 s of CPU time, with an average time step of 5.5 ps although the largest step was 20 ps. Both the DCO and the TDC on their own ran at close to the largest step.

## Cause

ngspice lowers the truncation-error tolerance (trtol) from 7 to 1 for the whole circuit as soon as it holds an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices"). The bridges and the logic in d_cosim are such devices. Every transistor block then took about three times as many steps.

## Fix

The loop deck sets the control variable `xtrtol=7` before the transient, which keeps the default tolerance. The same 64 ns then took 285 s with 15 ps steps on average. The logic only sees the bridge outputs, which cross at vdd/2 between time points, so its timing does not depend on trtol.
