# Sense flop stalled when its input turned over during evaluation

## What was seen

A bench that moved the tap edge towards the clock edge in ever smaller steps showed the flop's output settling 2.2 ns after the clock once the tap crossed within 0.1 ps of the threshold, against 0.27 ns at 10 ps from it. The StrongARM outputs hung at 0.8 V and 1.3 V for about 2 ns before they separated.

## Cause

The input that led at the clock edge started to discharge its side of the latch, and then turned off as the tap edge went through. That side was left with no path to ground, and only the weakly biased pull-ups could finish the decision.

## Fix

An always-on nfet (0.42 um) now joins the two inner nodes of the StrongARM, as in the usual sense-amplifier flip-flop, so either input can finish the discharge of either side. The settling time at tt is now 0.24 ns at 10 ps from the threshold and grows by about 67 ps a decade, to 0.50 ns at 1 fs.
