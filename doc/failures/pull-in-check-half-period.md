# Pull-in check too slow for its half period

## What was seen

The estimate on c97c848 at ss_100C_1v60 missed 473 endpoints in the sequencer, the band search and the gain reader by up to 2.6 ns. Each path started at the filter's fine code, ran through the sequencer's check of a pull-in that has strayed 205 codes, and reached the registers that a restart cancels.

## Cause

The filter registers the fine code on the falling edge and the sequencer decides a restart on the next rising edge, so the check has half a period. It took the absolute difference of the code and the start code of the pull-in and compared it with 205, two carry chains, and the restart then fans out to every count window, serial unit and phase register through the cancel line.

## Fix

The sequencer now forms, when TRACK begins, masks of the codes above the start plus 205 and below the start minus 205 over the upper five and the lower five bits of the code. The check looks the fine code up in these masks, which no synthesis turns into a carry chain. A comparison written as a tree of halves was tried first and came back from ABC as a ripple of majority gates.

The masks alone still missed by 1.3 ns in the estimate of the merged logic (SYNTH_ARGS = -noabc), since the 32-way look-up, the restart and the cancel fan-out together take more than the half period, and the bounds of a pull-in after a loss of lock were formed from the fine code in the same half period. The sequencer now copies the fine code on each rising edge and judges the pull-in and forms the new bounds from that copy, so every path from the filter's register into the sequencer has a whole period. A pull-in that strays is given up one reference period later than before, and a pull-in after a loss of lock is bounded around the code of one period earlier; in that period the code moves by at most one full-scale step of the filter.
