# chr_bit drove the characterizer's counts through their carry chains

## What was seen

The estimate on c97c848 at ss_100C_1v60 missed 35 endpoints of the characterizer controller by up to 2.0 ns, from chr_bit through 14 half adders to the stored count of ones.

## Cause

chr_bit changes on the falling edge of ref, so with a fifth of the period for its source it reaches the controller 4.8 ns before the rising edge that counts it. The count added chr_bit into the 15-bit count of ones, and the synthesis put the input at the start of the incrementer's carry chain.

## Fix

The controller forms the count plus one, the omissions plus one and the owed omissions less one a cycle ahead, while the frame's other three edges pass, and chr_bit only selects between registered values. After the fix the wider sums of the verdict showed up at 0.6 ns short, and the offset, the denominator and the gain error now take two stages each, their lower halves first. The verdict still waits its 6 cycles, and the longest of these chains settles one cycle before it.
