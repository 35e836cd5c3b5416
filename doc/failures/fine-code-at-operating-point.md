# DCO starting at fine code 0

## Symptom

In the first short transistor run the DCO period moved from 830 ps to 995 ps over the first 50 ns, although the fine code was at its preset from the first time point.

## Cause

XSPICE bridges drive their outputs only from the first time point. At the operating point the bits out of the logic stood at the bridge's level for an unknown state (0.5 V then, 0 V now), so the fine DAC, its bias and the ring's starving gates settled at code 0. The core of that run held 0.5 pF capacitors on the starving gates, and these took tens of nanoseconds to follow the preset. The first divided edges, from which the bench places the phase error, came from a DCO that was still settling.

## Fix

The loop deck sets an initial condition on the output of every fine-code buffer at its preset level, so the operating point holds the preset code.

The holding capacitors have since left the core, but the initial condition is still needed. The bridge outputs still start from 0 V (see the note on the loop deck's operating point at ff_cold), and the buffers pass a dip of about 150 ps on every bit that is 1 before the bridge ramps up. With the initial condition that dip is all that remains, and the divided edges of the loop deck stay within 10 ps of a run whose code comes from kit tie cells (the placement run of the loop bench).
