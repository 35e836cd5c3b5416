# DCO starting at fine code 0

## Symptom

In the first short transistor run the DCO period moved from 830 ps to 995 ps over the first 50 ns, although the fine code was at its preset from the first time point.

## Cause

XSPICE bridges drive their outputs only from the first time point. At the operating point the bits out of the logic were 0 V, so the fine DAC, its bias and the ring's starving gates settled at code 0. The 0.5 pF holding capacitors on the starving gates then took tens of nanoseconds to follow the preset. The first divided edges, from which the bench places the phase error, came from a DCO that was still settling.

## Fix

The loop deck sets an initial condition on the output of every fine-code buffer at its preset level. The operating point then holds the preset code, and the bridge takes over at the same level.
