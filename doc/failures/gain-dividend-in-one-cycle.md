# Gain reader formed its interpolation dividend in one cycle

## What was seen

The estimate on c97c848 at ss_100C_1v60 missed the gain reader's dividend register by 3.3 ns, on the path from the preset magnitude through 410 m + delta / 2.

## Cause

The product with 410 is a sum of five shifted copies of the magnitude, and with the half of the weighted difference that makes six operands and a 32-bit carry chain in the cycle that loads the divider.

## Fix

The gain reader forms the dividend ahead of its use in three stages, two partial sums first, then the lower half of their sum with its carry and then the upper half. Its inputs are fixed from the end of the second window, and the dividend is loaded at least 17 cycles later, when the division of the gain ends. A WINDOWS write in the last three cycles of that division would reach the dividend one to three cycles later than before, as the other targets of the gain reader already do.
