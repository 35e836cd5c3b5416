# A restart uses a count taken before it

## What was seen

At tt with the model's parameters, a RATIO write of 18 during the band search for 16 locked in band 15 at fine code 853 of 1023, where the model's band for N = 18 is 11 near mid-code. The logic bench case restart_timing, which accepts the write in each of the last six cycles of every count window and around both done pulses, found 4 such timings of 68 at tt, 1 at ss_hot and 5 at ff_cold on that RTL.

## Cause

The sequencer decides a restart from the registered write strobe and starts the new search one cycle later. A window that ended in the cycle of the write, or a done pulse already registered, still acted in the old search's phase machine, and the sequencer, by then back in BAND_SEARCH, took the old search's done pulse as the end of the new one and went on to the gain reading with a band chosen for N = 16.

## Fix

The sequencer drives a cancel line in the cycle in which it decides any restart. It returns the band search and the gain reader to idle and stops their count windows, the serial multiplier and the serial divider, so no window, result or done pulse from before the restart can arrive after it. All 68 timings now lock in the model's band at every corner's parameters, with the lock code within 6.5% of mid-range.
