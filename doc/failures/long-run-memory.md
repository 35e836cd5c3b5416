# The 128-frame characterizer run ran out of memory

## What was seen

The first 128-frame run of the characterizer bench at ff_cold was killed by the kernel after 43 minutes, at 10.5 GB of resident memory. The 16-frame bench reached about 3 GB by its end.

## Cause

ngspice keeps every node of the transient in memory unless it is told otherwise, and the bench needs fine time steps over every edge of the replica line, so each reading adds millions of points for several thousand nodes.

## Fix

The bench body saves only the ten nets that its control section reads (`.save`). Both the 16-frame and the 128-frame runs now hold about 1 GB, which is mostly the kit's models. If you add a measurement to the bench, add its nets to the `.save` lines, or the measurement fails.
