# The lock detector misses lock under the DCO's phase noise

## What was seen

With the DCO's seeded phase noise in the cold start, the model at tt (`python -m model.figures tests/cases/model_tt.json --temperature 25`, schematic parameters) did not reach LOCKED within 4096 cycles of tracking in 2 of its 12 starts (N = 14 with seed 2, N = 18 with seed 3), and the other ten took 1255 to 4451 cycles from reset against at most 1046 without noise. At ff_cold and −40 °C none of the 12 starts reached LOCKED. The lock time at these two corners is therefore at least 79.7 µs. At ss_hot and 125 °C every start locked, the longest after 38.8 µs.

## Cause

The lock detector asks for 32 cycles in a row with |e| ≤ 8 quarter steps, that is within two TDC steps, and one divided edge a cycle. Two steps are ±83 ps at tt and ±66 ps at ff_cold and −40 °C, and ±108 ps at ss_hot and 125 °C, which is why ss_hot still locks. The noise is sized from the jitter estimate at tt, 10.2 ps a DCO period (model guide, Noise), and it leaves the tracking loop with an error of 99 ps rms at tt. A locked run of 16384 cycles there at N = 16 with NORM_TYP spent 62% of its cycles inside the window, and its longest stretch inside was 47 cycles, so LOCKED waits for a rare stretch of 32. The loop itself tracks. The band search picked the same band as without noise in every start at tt and in all but one at ss_hot (N = 16 with seed 3 took band 9 for band 8).

The cause is the DCO's phase noise, the same that fails the jitter row (83.6 ps against 14 ps, jitter guide). The lock detector's window was sized for a loop whose error stays within a step or so.

## What follows

The same twelve starts with a copy of the parameter file that adds a `dco_noise` entry 6 dB lower (−75.8 dBc/Hz at 1 MHz) all locked, the longest after 17.47 µs at tt and 20.59 µs at ff_cold. At −79.8 dBc/Hz they took 17.30 µs at both, and at −85.8 dBc/Hz 16.85 µs and 16.61 µs (without noise 16.74 µs and 16.61 µs). A DCO that meets the jitter row, such as the third design attempt of the jitter guide, should therefore leave the lock detector as it is. The detector's window is not widened, because it is the logic's only check of lock and the fault lies in the noise. Until the DCO's noise comes down, the model's lock time at tt and ff_cold is a lower bound, and `lock_misses` counts the starts that missed.
