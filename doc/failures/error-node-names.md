# Loop deck failed on its own node names

## Symptom

The first whole-transistor loop deck finished, and the runner still reported it as failed.

## Cause

The deck named the bridged copy of the filter's error bits `error7` to `error0`. ngspice prints every node of the initial transient solution, one a line, so lines such as `error7 0` appeared in the log. The runner treats any line that starts with "error" as an ngspice error.

## Fix

The nodes are now called `quarter7` to `quarter0` (the error in quarter TDC steps). No node of a deck may start with "error".
