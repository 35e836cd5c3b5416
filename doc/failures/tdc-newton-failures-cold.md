# Newton failures in the TDC at −40 °C

## Symptom

Every loop deck with the TDC on transistors takes two to three times as many Newton iterations a time point at ff_cold as at the other corners. In the whole CI run on 86a1e6f the settling run at ff_cold took 138 678 iterations for 13 066 time points (10.6 a point, 1023 rejected) and 1567 s of CPU, against 4.4 a point at ss_hot. The short run's transient took 73 958 iterations for 8523 points (808 rejected). Earlier runs had traced the count to the TDC's delay lines and clock drivers (see the failure note on the settling run's CPU time at ff_cold), but not further.

## Cause

Most of those iterations are spent on time points that never converge. ngspice 45 raises the iteration limit of every Newton solve to at least 100, whatever `itl4` says, so each failed time point costs 100 iterations before the step is cut by 8 and tried again. The failures come from the inverters that stand for the sense flops' input inverters on each node of the centring line and the divided-edge delay (`xcl*` and `xddl*` in the TDC). Their outputs carry nothing but their own drain junctions, and at −40 °C in the ff models they do not converge within 100 iterations at the steps that the default truncation tolerance allows.

These runs were made on copies of the TDC, one ngspice run each, on this machine while it carried eight to ten other simulations. Trap, KLU and reltol 2e-3 as in the loop decks, 80 ns with the reference and the divided clock at 62.5 MHz and steps of up to 100 ps:

| Deck | Iterations | Time points | Rejected | Iterations a point |
|---|---|---|---|---|
| the TDC at ff_cold (−40 °C) | 15 223 | 1423 | 91 | 10.7 |
| the TDC with the ff models at 27 °C | 4708 | 1058 | 16 | 4.5 |
| the TDC at ss_hot | 4153 | 1008 | 5 | 4.1 |
| ff_cold with abstol 1e-10, vntol 1e-4 or gmin 1e-10 | 14 918 to 15 327 | 1423 to 1427 | 91 to 92 | 10.5 to 10.7 |
| ff_cold without the sense flops and the delay line | 12 242 | 1338 | 81 | 9.1 |
| the same without the centring line | 6561 | 1098 | 21 | 6.0 |
| 16 TDC stages, each node loaded by a 0.84/2.0 µm inverter as in the centring line, ff_cold | 12 291 | 1198 | 75 | 10.3 |
| the same at 27 °C | 3271 | 903 | 5 | 3.6 |
| the same without the load inverters | 3821 | 953 | 20 | 4.0 |
| the same with 0.1 fF on each load inverter's output | 11 016 | 1158 | 65 | 9.5 |
| the same with 2 fF on each load inverter's output | 5821 | 1013 | 25 | 5.7 |
| the same with the load's nfet alone, or its pfet alone | 11 632, 3643 | 1202, 938 | 86, 10 | 9.7, 3.9 |

A single rising edge through the 16-stage chain at −40 °C takes 1075 iterations over 51 time points with 8 rejected points, so each rejection costs about 100 iterations and the accepted points about 5. `itl4` of 5, 30 or 100 gives the same counts. For the same edge, a truncation tolerance of 1 takes 402 iterations over 91 points, 1.5 takes 807 and 2 takes 1077. Gear integration takes 731.

On the settling deck of that CI run at ff_cold, cut to 92 ns, the default tolerance took 15 302 iterations for 1511 points (113 rejected, 232 s of analysis), and a tolerance of 1 (`set xtrtol=1`) took 10 977 for 2445 points (420 rejected, 180 s). If each rejected point of the CI settling run had cost 100 iterations, the 12 005 accepted points would have taken about 3 iterations each, which suggests that about three quarters of that run's CPU went into failed time points. That share is an estimate, not a measurement.

## Fix

A truncation tolerance of 1 in the settling run below 0 °C was tried on the whole bench at ff_cold through `signoff sim` (schematic, the machine carrying eight to ten other simulations). The settling run took 995 s of CPU for 92 837 iterations, against 1567 s for 138 678 in the CI run on 86a1e6f. Its response settled about one cycle earlier, though: 39 cycles in lock against 38, a start error of 297.8 ps against 301.3 ps, and model_error_pct 9.53 against 6.74 (5.8 in the CI run on 2190bfc). That moves the model row towards its limit by more than its scatter, so the bench keeps the default tolerance. At ss_hot, where the TDC's Newton solves converge, the same tolerance doubled the cost of the settling deck cut to 92 ns (9555 iterations for 2309 points and 162 s, against 4733 for 1070 points and 83 s).

The load inverters' outputs are the real cause and stay as they are. Giving them the load that the flop's input inverters drive would remove most failures at −40 °C, but it changes the TDC's netlist and its step, and so it belongs to the TDC's own design and characterisation. That the settling run's response moves by a cycle with the truncation tolerance also means that its figures carry a numerical error of about that size at ff_cold.
