# Gain reader formed its interpolation dividend in one cycle

## What was seen

The estimate on c97c848 at ss_100C_1v60 missed the gain reader's dividend register by 3.3 ns, on the path from the preset magnitude through 410 m + delta / 2.

## Cause

The product with 410 is a sum of five shifted copies of the magnitude, and with the half of the weighted difference that makes six operands and a 32-bit carry chain in the cycle that loads the divider.

## Fix

The gain reader forms the dividend ahead of its use. The product 410 m takes three stages during the second window, since m is fixed from the end of the first: two partial sums, then the lower half of their sum with its carry, then the upper half. The half of the weighted difference joins in two more stages after the second window ends, the lower half first. A WINDOWS write in the last cycles of the second window would reach the dividend one to five cycles later than before, as the other targets of the gain reader already do.

A first version added the half difference into the partial sums and took three stages from the end of the second window. It counted on the division of the gain lasting 17 cycles, but a division whose quotient saturates ends on the edge after its start, and the gain reader's known-answer test against the model (the saturated-quotient case) then read a stale dividend and a preset one code low, 976 against 977. With the half difference joined last the test matches the model in every case.
