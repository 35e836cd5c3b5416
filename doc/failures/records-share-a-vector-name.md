# The frame records were refused after the comb loop

## What was seen

The first characterizer run with the comb laid frame by frame (at tt) ran its transient and its measurements to the end, wrote characterizer_direct.txt and characterizer_readings.txt, and then stopped with "Option 'singlescale' not possible. Vectors reading and bit have different lengths!". No characterizer_frames.txt was written, so the post script had no figure, although every vector of the record had 36 entries.

## Cause

The comb loop kept the bit it had read at each stop in a vector named `bit`, taken from a simulated vector, so `bit` in the transient's plot carried the time scale. The measurement section later filled a vector of the same name with `let bit = vector(count)`, which replaced its values but not its scale, and `wrdata` with `wr_singlescale` compares scales. A deck of a few lines shows the same refusal.

## Fix

The comb loop uses names of its own that the measurement section does not use (`after_one` for the bit). The figures of the refused run were checked by rebuilding its frame record from the values that its `meas` lines printed, which reproduces the figures of a complete run to their printed digits.
