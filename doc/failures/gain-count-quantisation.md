# Gain reader: plain window counts quantised by one count

## Symptom

After the serial divisions of the gain reader were shortened, which moved the gain windows by a few reference cycles against the divided clock, two cases of the logic bench read the inverse gain 2.98% low (cold start at ff_cold, N = 14) and 2.33% high (ratio write from 16 to 14). Both cases had passed before the change, and the budget gives the gain reading 2%.

## Cause

The gain reader took the difference of two plain counts of 192 cycles at ratio 8, one at each code. The two codes are 410 codes apart, and the counts differ by only about 33 edges, so a quantisation of one count in either window is 3% of the difference. Where the error lands depends on the phase of the divided clock at the window's ends, so a small shift of the window moved the result across the limit.

## Fix

The window now also forms a weighted count. It samples the synchronised count on every cycle of the window and sums the samples of the second half less those of the first, which gives the rate times (W/2)^2. The phase errors of the single samples average over the window. The gain and the preset code are computed from the weighted counts, and the logic bench, run with stand-in model parameters, then read the inverse gain within 0.3% of the model's chord in every case. The band search keeps its plain counts.
