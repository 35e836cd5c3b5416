# Short run's operating point at ff_cold

## Symptom

In the whole CI run on 86a1e6f the short run at ff_cold spent about 1030 s of its 2881 s of CPU before its first time point. Its operating point took 3722 Newton iterations: dynamic gmin stepping failed and true gmin stepping completed. The same deck took 257 iterations (246 s) at ss_hot and the whole run 256 iterations (230 s) at tt, both by dynamic gmin stepping.

## Cause

Two things add up. Direct Newton does not converge on the whole deck at any corner, and at ff_cold dynamic gmin stepping fails as well. In the solution that true gmin stepping finds, the 32 sense flops of the TDC and the 32 of the replica line stand at their metastable point (q and qb at 0.81 V) and so does the comparator's latch (xo and yo at 0.86 V).

Each iteration of the operating point also costs more than ten transient iterations, about 0.28 s against 0.02 s. ngspice holds every `.ic` node at each iteration of a transient's operating point, and every nodeset at its first iterations, and for each held node it walks all 17 679 equations of the deck to clear that node's row (`ZeroNoncurRow` in `CKTload`). The deck holds about 40 initial conditions (the logic's buffered outputs, the fine code, the ring start and the divider's TSPC cells) and the blocks' own nodesets.

## What was tried

These runs used the short deck of that CI run at ff_cold, cut to 10 ps of transient, on this machine while it carried eight to eleven other simulations:

| Start | Result |
|---|---|
| a nodeset on each of the 1287 nodes of the CI run's own solution | direct Newton converged in 55 iterations, no gmin stepping, 318 s of load time (5.8 s an iteration) |
| initial conditions on the outputs of the 64 sense flops (the state that sampled the idle lines) and on the comparator's latch | direct Newton failed, dynamic gmin stepping still running after 17 minutes, stopped |
| nodesets on the 297 nodes of the short placement run's own operating point (oscillator, divider, bias, buffers) | direct Newton failed, stopped in dynamic gmin stepping |
| both, with nodesets on the TDC's 404 nodes from the operating point of the transfer deck at the same corner | direct Newton failed, stopped in dynamic gmin stepping |

The whole short deck of the bench's own run at ff_cold was also run with `.option noopiter gminsteps=0`, which goes straight to source stepping. Its operating point took 732 iterations and 141 s of analysis against 3722 iterations and 1202 s in the bench's run beside it, and the transient was the same (73 601 iterations, 1675 s). Source stepping reaches a different solution, though: every sense flop and the comparator's latch start resolved instead of metastable, and nodes that only leakage sets (the TSPC cells' inner stack nodes, the flops' tails) differ by up to 0.8 V. The run then gave a start error of 46.4 ps against 51.0 ps, a correlation of −0.77 against −0.83, 8.008 mW against 8.000 mW and a duty of 50.533% against 50.531%. The start error moved because the placement run, which still starts from gmin stepping, no longer describes the short run's first divided edges exactly, so this start was not taken either. Giving the placement run the same source stepping would keep the two consistent, and it is the next thing to try.

Only a start close to the whole solution let direct Newton converge, and the nodesets that it takes cost almost as much as the gmin stepping that they save. The bench has no cheaper run of the whole deck from which such a start could come.

## Fix

Every placement run and every loop deck with an operating point now skips direct Newton and gmin stepping and goes straight to source stepping (`.option noopiter gminsteps=0`). The placement run takes the same path as the loop deck, so its divider starts in the same state and it still describes the loop deck's first divided edges. The settling run and its placement start without an operating point and are unchanged.

The short deck at ff_cold (band 26, code 534, cut to 10 ps of transient, with the TDC's load inverters loaded, on this host beside five to seven other simulations) took 3966 operating-point iterations and 226 s by gmin stepping, and 764 iterations and 62 s by source stepping. At tt the whole deck takes 486 iterations and 30 s by source stepping against 244 and 15 s by gmin stepping, so the setting costs tt about 15 s a loop run. The placement deck at ff_cold reaches its operating point in 291 iterations and 3 s. The loop figures that the change moved are given in the loop guide's results.
