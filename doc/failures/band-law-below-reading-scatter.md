# A band law checked below the scatter of its readings

## What was seen

The model bench read only the bands near the targets and filled the others from a band law (the five band bits with their own weights and the band's square and cube, in period, at code 512), checked in every run against two measured bands left out of its fit. At tt the law was off by +0.129% at band 8 at −40 °C, beyond its 0.1% limit, and the bench failed.

## Cause

With the loop's simulator options (trap, KLU, reltol 2e-3, largest step 30 ps) single periods of the oscillator fixture scatter by ±0.5%, and readings of 8 to 14 periods of one point differ by 0.05% rms and up to 0.2% from window to window, so the check tested the readings' scatter as much as the law. Against readings of twelve periods the law was still off by up to 0.26% at tt, 0.36% at ss_hot and 0.33% at ff_cold where it would stand in for a band, most over wide gaps between the measured bands. With reltol 1e-4 the readings agree within 0.03%, but each nanosecond costs 3.2 times the CPU and the frequencies move by 0.3% to 0.6% from the loop's.

## Fix

The law was dropped. The bench reads every band at code 512 with two periods, which is all that the band search's probes use, and codes 0 and 1023 only for the bands nearest the targets, their neighbours and the end bands. The model refuses a search that ends next to a band not read at every code. `make band-scan` keeps the law's error against long readings on record.
