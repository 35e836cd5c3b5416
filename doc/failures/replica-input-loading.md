# Replica line input loaded by its clock branch

## What was seen

In the first replica, the mean stage delay of the replica read 0.73% below that of the TDC line at tt, and about the same at ss_hot and ff_cold, with no mismatch in the run. The row allows 4% with mismatch, so a fixed 0.7% would have taken a large part of it.

## Cause

The long-channel pair that clocks the replica's sense flops was driven from the line input (tap 0). Its 1.0 um gates made the edge at tap 0 slow, so the first stage of the replica ran on a slower input edge than the first stage of the TDC line, and the tap 0 select gate saw a slower edge than the tap 32 select gate. The fixed delay also drove the line input through a long-channel stage, unlike the TDC's input buffer.

## Fix

The clock branch now starts inside the fixed delay, and the last four stages ahead of the replica line copy the kit clock buffer and the input buffer ahead of the TDC line. The line input of both blocks carries the same loads (a flop input inverter and a select gate). The systematic difference fell to 0.1% at all three corners.
