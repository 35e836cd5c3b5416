# Pull-in check too slow for its half period

## What was seen

The estimate on c97c848 at ss_100C_1v60 missed 473 endpoints in the sequencer, the band search and the gain reader by up to 2.6 ns. Each path started at the filter's fine code, ran through the sequencer's check of a pull-in that has strayed 205 codes, and reached the registers that a restart cancels.

## Cause

The filter registers the fine code on the falling edge and the sequencer decides a restart on the next rising edge, so the check has half a period. It took the absolute difference of the code and the start code of the pull-in and compared it with 205, two carry chains, and the restart then fans out to every count window, serial unit and phase register through the cancel line.

## Fix

The sequencer now forms, when TRACK begins, masks of the codes above the start plus 205 and below the start minus 205 over the upper five and the lower five bits of the code. The check looks the fine code up in these masks, which no synthesis turns into a carry chain. A comparison written as a tree of halves was tried first and came back from ABC as a ripple of majority gates. The decision is the same in every cycle.
