# Lines bench moved the replica tap at the wrong time

## What was seen

The lines bench reads both replica taps from one rising edge and moves the tap from 0 to 32 while the edge travels down the line. With the tap moved through a chain of kit delay cells from the input pulse, the bench ran at tt and ff_cold but failed its own order check at ss_hot: the tap moved before the tap 0 edge reached the output.

## Cause

The delay cells (dlygate4sd3) use long-channel high-threshold devices. Their delay fell from tt to ss_hot, while the replica's fixed delay rose by 40%, so no single chain length fitted all corners.

## Fix

A kit flop with reset (dfrtp_1) now moves the tap. It is clocked by the AND gate that follows the replica, so the tap moves a clock-to-output delay after the tap 0 edge has been read, at every corner. The bench still checks that the tap moved after the tap 0 reading and before the edge reached tap 32.
