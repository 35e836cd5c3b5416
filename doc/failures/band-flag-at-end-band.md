# The band-search flag set on a good lock

## What was seen

At ff_cold with N = 14 the logic locked in band 31 at code 463 and still set STATUS.band_search_failed. Firmware that reads the bit would reject a good lock.

## Cause

The search set the flag whenever it ended on band 31 counting above the target or on band 0 counting below it, that is, whenever the end band missed the target at mid-code. Band 31 at mid-code runs at 898.8 MHz there, above 875 MHz, but its fine range reaches well below. The same flag was also set by a gain reading whose count did not rise.

## Fix

An end band that misses at mid-code is counted once more over the comparison window at the end code nearest the target, and the flag is set only when that count still misses on the same side. The sequencer then holds in a state of its own, SEARCH_FAILED, with the end band at the end code and the divider at N, until a RATIO write. The gain reading's failure has its own bit, STATUS.gain_read_failed. The cold starts check both flags clear, and two cases with the bands scaled out of reach check the flag and the held state.
