# TSPC first stage lost its state to charge sharing

## What was seen

The first schematic of the divider did not divide at all. At tt and 1.0 GHz the output of cell 0 (fo0) rose once every input period, and nothing after it divided either.

## Cause

In each TSPC flop of the 2/3 cell, the first stage is a nor gate whose pull-up stack holds a clocked pfet. That pfet was placed at the supply end of the stack, with the input pfets between it and the stage node. While the clock was high, the internal nodes of the stack stayed charged to vdd. When the cell's own output fell during the high phase, the input pfet next to the stage node turned on and shared that charge with the node, which rose to about 1.1 V. The precharged second stage then discharged and the output rose again in the same clock period.

## Fix

The clocked pfet was moved next to the stage node in all three flops, so the stack is cut off from the node for the whole high phase. The divider then divided correctly at every ratio, from 1.0 GHz up to its maximum frequency at tt.
