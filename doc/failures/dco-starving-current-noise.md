# Starving-current noise sets the DCO's phase noise

## Symptom

The random-jitter estimate at tt (schematic) came out at 83.6 ps rms from 10 kHz to 31.25 MHz, against the specification's 14 ps. The ring's own devices gave 2.96 ps (white) and 3.97 ps (flicker), close to the 3 ps of the architecture's Budgets table, but the bias reference gave 68.2 ps and the starving mirror with the fine DAC 47.6 ps. The free-running phase noise was −69.8 dBc/Hz at 1 MHz.

## Cause

The ring's frequency follows its starving current, about 10 MHz/µA at 1.0 GHz, so any noise in that current is frequency noise, which the 2.7 MHz loop cannot remove above about 1 MHz. The footers copy one small diode finger (`xmn_ref`, 2.5 µm by 0.3 µm at about 86 µA) 26 times, and the headers copy another (`xmn_pref`, `xmp_pref`), so the flicker of those fingers is the starving current's flicker. The bias reference's 10 µA units reach the starving current with a gain of about seven through `xmp_fixed` and the DAC's bias, unfiltered. That table gave the bias 1 ps and counted no noise from the mirror at all.

## Fix

Not made in the product netlists yet. A low-pass filter on the bias line where it enters the oscillator removes the bias reference's share, and the mirror's share then needs reference fingers whose flicker is far lower relative to their current. Three design attempts were made on copies of the netlists and estimated at tt with the jitter bench, called with band 15, code 487 and the 41.2 ps TDC step. Their patches are `tests/cases/dco_noise_attempt_1.patch` to `_3.patch`, and the jitter guide's Design attempts section describes them.

| Attempt | Change | Total (ps rms, estimate) | Largest terms left |
|---|---|---|---|
| 1 | 470 kΩ and 7.3 pF on the bias line in `dco_core` and `fine_dac` | 48.7 | `xmn_ref` 43.2 ps |
| 2 | attempt 1, with the reference at 8 fingers (mirror 26 to 8) and the input current raised eightfold | 26.4 | `xmn_ref` 19.6 ps, `xdac.xmn_bias` 9.4 ps, DAC units 7.7 ps |
| 3 | one-to-one mirror, 29 pF filters, the DAC's unit gate line filtered apart from its diode | 14.8 | `xmn_ref` 8.9 ps, DAC units 6.1 ps, `xdac.xmp_sum` 3.5 ps |

Attempt 3 is the best, at 14.8 ps against the specification's 14 ps, and the one to land once the DCO bench and the transistor loop have been rerun on it, since it moves the frequency of a code (995.1 MHz at code 487 against 999.4 MHz) and raises the DAC's step at the carry into 480 by about 30%. Its filters need about 120 µs to settle at start-up, so the logic's bias wait would have to grow to about 7500 reference cycles, or switches across the filter resistors would have to short them during the wait. The DCO's supply drew 11.53 mW at code 487 against 5.65 mW unchanged (a deck of the dco bench run on a few points), about 12.5 mW for the IP against 20 mW, and band 15 kept its fine range (776.6 to 1195.1 MHz against 784.4 to 1203.3 MHz). The reference fingers and the DAC's units and sum diode set what is left.
