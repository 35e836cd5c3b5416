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

## Loading the load inverters

Giving each load inverter the gates that a sense flop's two input inverters drive (a 3.92 µm nfet and a 7.0 µm pfet of 0.15 µm length, wired as the flop wires its own gate load) removes most of the failures. That is the load that each tap of the delay line sees through its flop. A copy of the TDC with its reference and divided clock at 62.5 MHz, 80 ns, trap, KLU and reltol 2e-3 as in the loop decks, dither 0 and the divided edge 30 ps early, took at ff_cold (on this host beside six to eight other simulations):

| Largest step | Load inverters | Iterations | Time points | Rejected | CPU |
|---|---|---|---|---|---|
| 100 ps (settling run) | unloaded | 14 157 | 1337 | 108 | 59 s |
| 100 ps | loaded | 7331 | 1163 | 45 | 37 s |
| 30 ps (short run) | unloaded | 16 192 | 2998 | 70 | 67 s |
| 30 ps | loaded | 10 887 | 2900 | 11 | 53 s |

In the loop bench at ff_cold, run side by side with the bench of 9ea58eb, the settling run then took 73 125 iterations for 10 210 points and 348 s of CPU against 138 321 for 11 981 points and 612 s, and the short run 788 s against 1098 s (with the operating point by source stepping as well). Its figures stayed within their limits: 39 cycles in lock, 8.058 mW, 50.50%, model_error_pct 9.87, correlation −0.80.

The step and the dither stayed as they were, but the centring moved. An inverter whose output moves slowly couples less of its gate-drain capacitance back onto its input, so the centring line got about 0.7 ps a stage faster: the sampling clock followed the reference pin by 908 ps at tt against 920 ps, 1188 ps against 1204 ps at ss_hot and 720 ps against 729 ps at ff_cold. The zero-code skew of the transfer moved later accordingly:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Step, 24 skews, unloaded then loaded | 40.94, 40.93 ps | 53.71, 53.45 ps | 32.72, 32.72 ps |
| Zero-code skew, 24 skews, unloaded then loaded | 24.0, 27.4 ps | 32.0, 43.2 ps | 24.4, 24.4 ps |
| Zero-code skew, 12 skews (the loop bench's), unloaded then loaded | 22.2, 29.1 ps | | 21.6, 29.8 ps |
| Dither 1, 2, 3, unloaded | 10.35, 21.65, 32.04 ps | | 7.87, 16.69, 24.47 ps |
| Dither 1, 2, 3, loaded | 10.25, 21.38, 31.67 ps | | 7.78, 16.73, 24.48 ps |

The unloaded 24-skew figures are those of the TDC guide, and a run for this note gave them again at ss_hot. The others were run for this note, through `hunker_tick.tdc` with the corner's header. At tt the loop's settling run then took one code less for five cycles during its settling, undershot to −92 ps against −56 ps and stayed outside the lock window of ±82.4 ps until cycle 20, so it ended with 27 cycles in lock, below the 32 that lock_typical needs (bench at commit b7571ec, `signoff sim` on this host). The codes of the two runs differ by one code at a few cycles only, so the loop's margin on that row is thin, and a quarter step of centring is enough to use it up.

## Fix

None yet. The load inverters stay unloaded, so the loop bench keeps the Newton failures at −40 °C. Loading them is the right netlist, but it must come with the TDC's centring trimmed back (the divided-edge delay or the centring line's stage loads) and the TDC's transfer and the loop rerun at every corner, which belongs to the TDC's own design.

A truncation tolerance of 1 in the settling run below 0 °C was tried before on the whole bench at ff_cold through `signoff sim`. It cut the settling run's CPU by a third but settled its response about one cycle earlier (model_error_pct 9.53 against 6.74), so the bench keeps the default tolerance. That the response moves by a cycle with the tolerance also means that the settling run's figures carry a numerical error of about that size at ff_cold.
