# DCO bench: wrong frequencies in a few runs

## Symptom

The band table at tt had band 12 starting at 1226 MHz between neighbours at 953 MHz and 896 MHz, and the band step figure came out at 137%. At ff_cold one tuning point read 4511 MHz, and later one read 819 MHz where its neighbours put it near 865 MHz.

## Cause

Three faults in the measurement, each of which hit only some runs:

- The last edge was counted from a delay equal to the time of the first edge. When the first edge fell exactly on that delay, ngspice counted it again, so four counted edges spanned three periods.
- The bench keeps its state in the const plot, and a measure whose name exists there writes into it. A measure that failed on a short run therefore kept the value from an earlier run, and the retry test passed on that stale value.
- ngspice can place the first crossing after a measure's delay before the delay when the crossing lies within a time step of it (2.84 ns for a delay of 3 ns and a true crossing at 3.005 ns).

A smaller bias showed up at the same time. The ring starts from a stopped operating point, and its starving gates take 3 ns to 5 ns to reach their running level, so early periods read up to 10% short at ff_cold.

## Fix

Both edges are counted from the same fixed delay of 3 ns, timing starts at the second rising edge after it, and the edge times are cleared before every measure, so a failed measure reads -1 and the run is repeated longer. The frequency is the mean of the four periods that follow, 4 ns to 9 ns after the start, within 0.5% of the settled value at every corner.
