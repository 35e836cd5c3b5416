# Starving-current noise sets the DCO's phase noise

## Symptom

The random-jitter estimate at tt (schematic) came out at 83.6 ps rms from 10 kHz to 31.25 MHz, against the specification's 14 ps. The ring's own devices gave 2.96 ps (white) and 3.97 ps (flicker), close to the 3 ps of the architecture's Budgets table, but the bias reference gave 68.2 ps and the starving mirror with the fine DAC 47.6 ps. The free-running phase noise was −69.8 dBc/Hz at 1 MHz.

## Cause

The ring's frequency follows its starving current, about 10 MHz/µA at 1.0 GHz, so any noise in that current is frequency noise, which the 2.7 MHz loop cannot remove above about 1 MHz. The footers copy one small diode finger (`xmn_ref`, 2.5 µm by 0.3 µm at about 86 µA) 26 times, and the headers copy another (`xmn_pref`, `xmp_pref`), so the flicker of those fingers is the starving current's flicker. The bias reference's 10 µA units reach the starving current with a gain of about seven through `xmp_fixed` and the DAC's bias, unfiltered. That table gave the bias 1 ps and counted no noise from the mirror at all.

## Fix

Not made yet; the circuits are to be changed and the estimate rerun. A low-pass filter on the bias line where it enters the oscillator (about 0.5 MΩ of `res_high_po_0p35` and 7 pF of `cap_mim_m3_1`) took the bias term to 3.5 ps in a noise deck run on the same kick record. With the same filter and the footer and header reference fingers four times as wide and as long, the starving current still gave 22.9 ps and the total about 24 ps. The mirror fingers need far less flicker relative to their current, for example larger and longer reference devices with a lower mirror ratio, or a fixed starving current whose gate line can be filtered apart from the DAC's.
