# Dither step shrank at the slow corner

## What was seen

With a 0.84 um switch in front of each dither capacitor, code 1 shifted the sampling edge by 0.27 of a TDC step at tt and ff_cold but by only 0.22 at ss_hot.

## Cause

The switch's on-resistance rises more than the stage's drive at 1.71 V and 125 C, so the capacitor behind it was partly cut off from the fast edge of the centring line.

## Fix

The switch was widened and the capacitor made smaller, so the load follows the line node and scales with the stage delay. With the final line (1.1/2.8 um inverters) the switch is 2.0 um and the capacitor 1.1 x 1.0 um, and code 1 shifts the sampling edge by 0.25, 0.24 and 0.24 of a step at tt, ss_hot and ff_cold.
