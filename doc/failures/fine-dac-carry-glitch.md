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

The fine DAC was rebuilt as a current-steering DAC. Its 1023 NMOS units (39 nA each, under cascodes) conduct at all times, and a pair of small NMOS switches in each cell steers the cell's current either into `sum` or into `dump`, two matched PMOS diodes. A 1:1 mirror from `sum` sources the output into `fine_i`. A cell that turns on therefore finds its shared node already at nearly the level it will run at, and no source node charges up to vdd while the cell is off. The switch gates swing from vss to a rail a threshold below vdd, through weak drivers, and a shorted dummy on `sum`, driven by the opposite gate, cancels most of the on switch's gate charge. Every segment and LSB control runs through the same depth of kit cells, so the switches of a carry move together without a retiming register and without an added reference cycle of loop delay.

The step bench (`dac_step`) was written to measure the fault on the oscillator fixture. It switches the fine code at 20 ns and compares the edges at clk_out over the next 20 ns with a straight-line step between the two static frequencies. Schematic runs, worst excess phase at the end of the window:

| Corner | Old DAC | New DAC | New DAC, largest excursion within the window |
|---|---|---|---|
| tt | 1054 ps (448 to 447) | 7.5 ps (514 to 510) | 20.7 ps (575 to 576) |
| ss_hot | 926 ps (448 to 447) | 7.4 ps (510 to 514) | 24.4 ps (575 to 576) |
| ff_cold | not run | 7.5 ps (514 to 510) | 16.9 ps (575 to 576) |

Steps of one code, the carries included, stay within 5.3 ps at tt and ss_hot and within 6.1 ps at ff_cold. The worst figures come from the 4-code steps between 510 and 514, and skewing the LSBs or the MSBs by 50 ps moves the carry at 511/512 by at most 2.5 ps. The remaining excursion peaks about 4 ns after the step and has mostly decayed by the next reference edge. Against a TDC step of 33 ps to 54 ps it no longer breaks lock, but it is larger than the 5 ps aimed for, so the carry is still worth a look in the loop runs.
