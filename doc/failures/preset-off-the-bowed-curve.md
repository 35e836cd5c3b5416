# Preset from the two-code line missed 1.0 GHz by 0.9%

## Symptom

At tt on band 15 the straight line through the fine codes 205 and 819 put 1.0 GHz at code 463, where the oscillator runs at about 1008.6 MHz. The development loop with behavioural blocks, given that frequency error, the local gain (474 kHz a code against the 442 kHz of the line) and a 300 ps start error, held the phase error above 2 TDC steps for 60 reference cycles. The same run started at the right code settled in 6 cycles. A transistor run of 60 or more cycles does not fit in the time that a corner may take in CI.

## Cause

The tuning curve bows (the gain per code falls from about 0.50 MHz to 0.39 MHz across the fine range), so the chord between 20% and 80% of the range lies below the curve in the middle. A frequency error at the start is removed by the integral path alone, with a time constant of about K_p/K_i = 27 reference cycles, and the phase error it builds up meanwhile reaches 660 ps.

## Fix

The loop bench still takes the DCO gain (the inverse-gain register) from the two codes, as the product does, but it presets the fine code that it finds for 1.0 GHz on the fixture. It measures the code from the line, then moves along the secant to the reading on the other side of the target until the frequency lies within half a code's step, which takes one or two runs. The transistor run then starts with a phase error only, as the specification's lock test describes. The settling from a frequency error belongs to the model, which covers the sequencer's own preset.
