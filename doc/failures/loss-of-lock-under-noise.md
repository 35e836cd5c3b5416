# Loss of lock declared on phase noise

## What was seen

The lock detector dropped LOCKED after 4 of 16 samples outside ±2 TDC steps, and each loss restarted the band search, about 15 µs without a usable clock. With the DCO's seeded phase noise at −79 dBc/Hz at 1 MHz, the logic bench case noise_hold on that RTL had LOCKED low in 9 790 to 37 921 of 62 500 cycles at the three corners' parameters.

## Cause

In lock the phase error at that noise is 30 to 36 ps rms with peaks of about 150 ps, three to four steps, so the window of two steps is crossed tens to hundreds of times a millisecond. The window is right for acquisition and wrong as a test of loss.

## Fix

LOCKED drops only on a slip (0 or 2 divided edges in a cycle), 4 saturated TDC words in 16 cycles or a fine code at either end. After a loss with the code inside its range the loop pulls in from its present band and code, and a pull-in that moves the code by more than a fifth of the range searches again. noise_hold now holds LOCKED for the whole millisecond at every corner's parameters. A half-period phase jump relocks in 2.8 µs without a search, and a 25% frequency step relocks in another band after 25.4 µs.

The first form of the fix pulled in after every loss with the code inside its range. A 25% frequency step then drove the integrator to the end of the range over 23 µs before a search began, and the relock took 2545 cycles, past the 2500 that the lock_loss_frequency_step case allows. The give-up after 205 codes brought it to 25.4 µs.
