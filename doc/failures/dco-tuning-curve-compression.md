# DCO: tuning curve three times steeper at the bottom

## Symptom

The first DCO core (inverters 8 µm and 16 µm, starving devices 24 µm, fine DAC adding up to 1.6 times the fixed starving current) gave a fine range of 45% of f, but the gain per fine code fell from 0.74 MHz at code 0 to 0.25 MHz at code 1023 at tt. The loop reads its gain at 20% and 80% of the fine range and must stay within 8% of that reading over 15% to 85%.

## Cause

The ring was lightly starved. As the fine current rose, the starving devices lost drain-source voltage and the inverters' own resistance took over, so the frequency went as the current to a power that fell from 0.6 to 0.3 across the fine range.

## Fix

The inverters were made strong against the starving current (NMOS 24 µm, PMOS 36 µm low-threshold), the starving devices wide (26 fingers of 2.5 µm and 5 µm at L = 0.3 µm), and the fine DAC range cut from 1.6 to 0.8 of the fixed current. The power now stays between 0.9 and 0.7 over the fine range at tt, and the gain per code on the 1.0 GHz band falls from 0.50 MHz at code 154 to 0.39 MHz at code 870, +13% and -12% about the gain read between 20% and 80%. This still exceeds the 8% share of the loop-gain budget and is listed as open in the DCO user guide.
