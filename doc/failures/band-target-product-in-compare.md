# Band search multiplied its targets in the compare path

## What was seen

The estimate on c97c848 at ss_100C_1v60 missed 7 endpoints of the band search by up to 3.5 ns, from RATIO through the band search's done flag.

## Cause

The band search formed its targets, N times the band window and N times the comparison window, combinationally from the register block, and then compared the window's count with them, took the distances to the target and chose the band, all in one cycle.

## Fix

The register block forms both targets with every accepted write of RATIO or WINDOWS, from the written field and the other register, and holds them. They therefore equal the product in every cycle, as before, and the band search compares the count with registered targets.
