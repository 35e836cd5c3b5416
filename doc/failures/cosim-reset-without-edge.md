# Logic never reset in co-simulation

## Symptom

In the first development loop the fine code went to 0 one cycle after the preset was released and stayed there. The loop never locked.

## Cause

The co-simulation wrapper declared its reset as `logic rst_n = 1'b0`. A variable that starts low gives no falling edge, so none of the `always_ff @(... or negedge rst_n)` blocks ran their reset branch. The normalisation scales and the integrator stayed unknown, the fine code became unknown, and the bridge to the analog side turned the unknown bits into 0 V.

## Fix

The wrapper starts reset high and pulses it low for 0.5 ns before the first reference edge. Every register with an asynchronous reset then sees a real edge. The reset test of the logic (next to come) must start from the same kind of pulse.
