# Altering a kit transistor's width reports no model bin

## Symptom

The pump mismatch runs were first moved out of the product by altering the width of the pump's charge source in the deck (`alter @m.xchr.xpump.xmp_source.msky130_fd_pr__pfet_01v8[w] = 8.16`). ngspice printed `Error: no model available for w=  8.1600000e+00 l=  2.0000000e-06.` for every width tried, 7.5 µm, 8 µm, 8.16 µm and 20 µm alike, and signoff counts that line as an error of the run. Given in metres (8.16e-6), the width was taken as 8.16e-12 m, because the kit's `scale` of 1 µm was applied to it a second time.

## Cause

On an altered width or length, ngspice looks for the model bin of the new size, and it does not find the bins of the kit's transistors, which are defined inside their subcircuits. It compares the width against the bins before the kit's `scale` applies to it. The device kept its old bin, which covers 7 µm and up, and in a small operating point test the altered device drew the same current as one drawn 8.16 µm wide, but the run cannot be told apart from a real failure.

## Fix

The mismatch decks alter the device multiplier instead (`[m] = 5.1` or `4.9` for the five units). The multiplier leaves the bin alone and scales the current, the junctions and the capacitances of the source alike. In that test at 10 µA in the mirror (tt), a 2% wider source drew 1.87% more current, and a multiplier of 5.1 draws 2.00% more, so the present runs carry a slightly larger mismatch than the earlier width-based ones.
