# Settling run's CPU time at ff_cold

## Symptom

In the whole CI run on a clean clone, the settling run of the loop bench at ff_cold (56 cycles, behavioural oscillator and divider, transistor TDC and characterizer, started with `uic`) took 3037 s of CPU. It needed 169 057 Newton iterations for 14 105 accepted time points, 12 a point, and rejected 1283 points. The same run at ss_hot took 933 s, with 4.5 iterations a point and 90 rejected points. The accepted points are spread evenly over the run at both corners, so the cost does not come from the start.

## Cause

The characterizer doubles the cost of each iteration, and the TDC sets the number of iterations. These runs are copies of that CI run's settling deck at ff_cold, cut to 10 reference cycles (172 ns) and run on this machine while it carried about nine other simulations:

| Deck | Iterations | Accepted points | Iterations a point | Rejected | CPU |
|---|---|---|---|---|---|
| as in the CI run | 29 363 | 2608 | 11.3 | 221 | 523 s |
| characterizer left out, chr_bit held low by a kit tie cell | 30 045 | 2657 | 11.3 | 219 | 249 s |
| characterizer and bias reference left out | 28 535 | 2609 | 10.9 | 204 | 238 s |
| the same with a largest step of 50 ps | 34 435 | 4160 | 8.3 | 223 | 273 s |
| the same with rshunt=1e12 | 29 077 | 2631 | 11.1 | 218 | 247 s |
| the same with the TDC's word held at 16 ones by kit tie cells | 6673 | 1937 | 3.4 | 25 | 5 s |

Without the characterizer the deck holds 6740 equations instead of 13 920, and the CPU halves, but the number of iterations does not move. With the TDC replaced, it falls to 3.4 a point, so the iterations come from the TDC at this corner. A shunt on every node does not change them, so nodes left floating at −40 °C do not account for them. A smaller step lowers the count a point but adds more points than it saves.

Shorter runs of 5 cycles (92 ns), without the characterizer and the bias reference, narrowed it to the TDC's inverter chains:

| Deck | Iterations a point | Rejected | CPU |
|---|---|---|---|
| ff_cold, dither inputs held low by a kit tie cell | 11.1 | 112 | 134 s |
| ff_cold, a copy of the TDC with its 32 sense flops replaced by kit tie cells | 10.1 | 129 | 22 s |
| the same with a largest step of 30 ps | 5.8 | 114 | 40 s |
| the same with gear integration | 6.4 | 214 | 20 s |
| ss_hot, the settling deck as the bench now writes it | 4.5 | 8 | 52 s |

The dither switches and the sense flops are not the cause. The TDC's delay lines and clock drivers alone, at ff_cold, take 10 iterations a point at steps of up to 100 ps, against 4.5 for the whole TDC at ss_hot. Their stages switch in about 33 ps at ff_cold against 54 ps at ss_hot, so a step of 100 ps spans three stages instead of two. That may account for the difference, but it was not shown.

## Fix

The characterizer is left out of the settling run, with its comparator bit held low by a kit tie cell. Its five kit flops stay on the reference as its clock load, held as in the characterizer's reset (at first a 9 fF capacitor stood for their clock pins). The bias reference, which then feeds no block of the deck, goes with it. Its first reading ends thousands of reference cycles after the start, so it cannot act on the loop within the run. The short run keeps every block on transistors, so the power and duty of the two-run corners still include it. The TDC's iteration count at ff_cold was traced later to Newton failures at the outputs of its load inverters (see the failure note on Newton failures in the TDC at −40 °C).

In the bench's run at ff_cold through `signoff sim`, the 48-cycle settling run without the characterizer took 1149 s of CPU (140 953 iterations for 12 039 points, 11.7 a point, 1105 rejected) on a machine carrying six to nine other simulations. The short run of the whole deck then took 2528 s, 884 s of it in the operating point, at 10 iterations a time point, so the TDC's cost at ff_cold now sits in the short run as well.
