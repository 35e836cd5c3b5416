# Phase hits from the fine DAC at code 512

## Symptom

The first transistor loop at tt did not stay in lock. The phase error fell from 1.3 ns towards zero and then jumped by 250 ps to 620 ps in a single reference cycle, four times in 72 cycles. Each jump came in the cycle in which the fine code crossed 511/512. The DCO period at clk_out fell from 1000 ps to 818 ps right after the crossing and took about 8 ns to come back, so the DCO gained more than half a period although the code had moved by a few LSBs.

## Cause

The fine DAC passes through a large transient when its segment code and its six binary LSBs change together. The oscillator fixture alone shows it, with every fine bit switched at the same instant behind the fixture's own drivers, at band 17 and tt:

| Code step | Shortest period after the step | Phase gained in 20 ns |
|---|---|---|
| 514 to 510 | 799 ps (nominal 1000 ps) | 770 ps |
| 510 to 514 | 940 ps | 250 ps |

Both directions make the DCO faster for several nanoseconds, so the transient comes from the DAC's segment decode and steering, not from skew between the bits that drive it. The holding capacitors on the ring's starving gates then keep the disturbance for nanoseconds. The band search places the locked code near mid-range, so in lock the code sits on this carry, and the sigma-delta fraction moves it across every few cycles.

## Fix

The fix belongs to the fine DAC and the ring's bias. The DAC must switch between neighbouring codes without a transient of more than a few LSBs (for example by retiming its decoded segment and LSB controls in one register of matched kit flops, so that every switch moves at the same edge). A major-carry step then costs no more than its own code change. Until then the transistor loop cannot hold ±2 TDC steps, whatever the logic does. Disabling the fraction shaping would only make the crossings rarer.
