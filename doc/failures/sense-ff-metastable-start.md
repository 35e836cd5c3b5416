# Sense flop latches started metastable

## What was seen

The first runs of the lines bench spent about 40 s of their 45 s in the operating point. ngspice gave up on the direct solution and on dynamic gmin stepping, and reached a solution only by true gmin stepping with about 2700 iterations. The transient itself took a few seconds.

## Cause

The SR latch of each sense flop is symmetric, and while the flop precharges both of its inputs are high. The DC solution then has a metastable point with q and qb both near 0.8 V, and Newton's method started from zero is drawn towards it. With 64 such latches, and with the long inverter chains of the lines, the operating point did not converge directly.

## Fix

The sense flop carries a `.nodeset` that starts q low. It first set qb high as well, and the TDC and the replica carried nodesets for the idle levels of their lines and clock paths, but those made the operating point slow (see the note on the nodesets of the lines bench). A nodeset is released once the circuit has converged with it held, so a deck that starts with other input levels still finds its own solution.
