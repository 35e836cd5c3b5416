# Sense flop read rising and falling taps 30 ps apart

## What was seen

A transfer sweep of the first TDC at tt gave ten even codes out of twelve. A two-flop bench that searched for the sampling threshold of a rising tap and of a falling tap found that a rising tap was read as passed up to 14 ps after the clock, and a falling tap only if it crossed 17 ps before the clock. The 31 ps difference, most of a 39 ps step, split the codes into bins of about 70 ps and 10 ps in turn.

## Cause

The flop compared the inverted tap with a second inversion of it. The second signal lagged the first by about 50 ps, so around the crossing both StrongARM inputs were low for a while on a rising tap and both high on a falling tap. The latch decides quickly while both inputs are high and waits while both are low, so the two directions were sampled at different times. Balancing the buffer inverters and moving the SR latch inputs to the bottom of its stacks changed the difference by less than 4 ps.

## Fix

The tap now feeds two paths of equal delay: one inverter into a heavy gate load (2.5/6.0 um) for the inverted input, and two light inverters for the true input. Both inputs cross mid-rail together. With the final line the threshold difference between a rising and a falling tap is 1.2 ps at tt, 0.8 ps at ss_hot and 0.6 ps at ff_cold, and a 24-point transfer sweep at tt, with skews 43.5 ps apart, gives 24 different codes between 4 and 28. The second input inverter raised the load on each tap, so the line inverter was widened to 1.1/2.8 um to keep the step near 40 ps.
