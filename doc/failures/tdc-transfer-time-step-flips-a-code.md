# A coarser time step in the TDC transfer flips a code

## What was seen

The model bench reads the TDC step and zero-code skew from eight skews in one transient with the time step held at 10 ps throughout. A time-step comb was tried in its place, with breakpoints every 40 ps from 0.7 ns before each reference edge to 2.3 ns after it and steps of up to 200 ps between, which took about a third off the transient's CPU in single runs. In the model bench at tt on commit 442b6c1 (schematic) it read every code as before (TDC step 39.742 against 39.735 ps, zero-code skew 16.2 against 17.1 ps at −40 °C). In the same bench at ss_hot, stopped after its TDC readings, the skew at 390 ps at −40 °C read code 23 against 24, which moved the step from 50.42 to 51.53 ps (+2.2%) and the zero-code skew from 8.2 to 13.7 ps.

## Cause

With eight skews one code is worth about 2% of the step and 5 ps of the zero-code skew, and the readings sit anywhere in their bins. That skew read 23.58 steps on the 10 ps fit, 4 ps from the edge of its bin. ngspice restarts with a backward-Euler step of a tenth of the spacing after every breakpoint, so a comb steps the line and the sense flops differently from a fixed 10 ps step even where its steps average 10 ps, and single skews moved by up to 1.9 ps. Exploratory runs on the decks of one model bench run (outside CI) found the same with a uniform 15 ps step, which flipped that code too while tt and ff_cold at −40 °C kept theirs, and with a uniform 30 ps step, which flipped two codes at tt. A comb that ended 1.6 ns after the edge flipped the code at −44 ps at tt, 2 ps from its bin edge. A comb over the dither deck's edges moved the shift of dither code 1 at tt from 9.7 to 5.6 ps.

## Fix

The TDC decks keep the 10 ps step over the whole transient. Only the time after the last edge that a deck reads was cut, which leaves every earlier time point as it was.
