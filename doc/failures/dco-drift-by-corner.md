# DCO: temperature drift with opposite signs at the two corners

## Symptom

With regular-threshold inverters and a bias current tuned for tt, the DCO at its 1.0 GHz codes moved +1% from -40 °C to 125 °C at tt, +8% at ss (1.71 V) and -8% at ff (1.89 V). The plan allows 6% of f.

## Cause

A starved ring switches when a node crosses the next stage's threshold, so its period at a fixed current grows with the sum of the NMOS and PMOS thresholds. At ss and 1.71 V the PMOS threshold (about 1.25 V at -40 °C) leaves little overdrive, and its fall with temperature sped the ring up by 15% at a fixed current. At ff and 1.89 V the same effect was 3%. No single temperature slope of the bias current could cancel both.

## Fix

The inverters are low-threshold devices (nfet_01v8_lvt, and pfet_01v8_lvt at its minimum length of 0.35 µm). At a fixed current the ring then slows by 7% to 11% from -40 °C to 125 °C at all three corners, and the bias reference gives a current that rises about 9% over the same range (PTAT share set by its 61 µm resistor). The drift at the 1.0 GHz codes is now within ±3% at tt, ss_hot and ff_cold.
