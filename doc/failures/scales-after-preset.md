# First filtered cycle without gain

## Symptom

In an Icarus run of the co-simulation wrapper the first cycle after the preset was released left the integrator unchanged although the error was 28 quarter steps.

## Cause

The normalisation is formed in three registered steps after reset, and the scales were loaded only after the inputs had held for four further cycles. The wrapper released the preset one cycle before the scales were loaded, so the first error was multiplied by zero. The loop lost one cycle of correction.

## Fix

The scales are now loaded two cycles after the inputs last moved, which is exactly when the three products are consistent. The wrapper holds the preset for five reference cycles, one more than reset release plus that load takes. The sequencer must keep the same order: the normalisation registers are written, and the loop is closed only after the scales have been loaded.
