# Nodesets made the lines bench's operating point slow

## What was seen

A lines sample took 140 to 300 s of CPU in the whole CI run on 86a1e6f, against the 42 s a sample that the plan's 17 minutes of one core for 24 samples allow. In a run of sample 1 at tt with an explicit `op` and `rusage all` (commit c3083a5), the operating point took 54 s of analysis for only 33 Newton iterations, 49 s of it in loading the matrix. The transient that follows loads the same matrix 1794 times in 37 s, about 21 ms a load, so each load of the operating point cost about 70 times as much.

## Cause

A nodeset is applied in every iteration until the circuit has converged with the nodesets held (the junction and fixed initialisation phases), not only in the first one. For each nodeset ngspice clears the node's row of the matrix by looking up every node of the circuit in it. The bench has 11747 equations, because the kit's device models add internal nodes, and it carried 240 nodesets: the idle level of every node of the TDC's and the replica's lines and clock paths, and q and qb of each of the 64 sense flops. That is about 2.8 million look-ups in each of the 33 iterations. An initial condition (`.ic`) costs the same look-ups in every iteration of the transient's operating point.

The nodesets on the lines were not needed for convergence at tt. Without any nodeset the direct method converged in 66 iterations. The sense flops do need theirs: without them two replica flops settled with q and qb both near 0.8 V, their metastable point.

The solver changes the picture. KLU looks up an element faster and takes a third of the transient's time (below), but its direct method does not converge when the lines carry nodesets, and falls back on dynamic gmin stepping. Gmin stepping drops the nodesets after its first step, and the flops then start at their metastable point again. With the flops' q nodesets alone KLU's direct method converges in about 120 iterations at tt, past ngspice's default limit of 100.

At ff_cold (the nominal sample, without mismatch) no combination converged by the direct method within 300 iterations, with either solver. Any stepping that follows loses the nodesets, and without mismatch the two halves of each latch are equal, so source stepping left 27 of the 64 flops at their metastable point and gmin stepping left at least one.

These runs were made on sample 1 at tt and on the nominal sample at ff_cold, on a machine carrying eight to eleven other runs, so their times are about 1.5 times what they would be alone. Where the transient was run, the time given is that of the operating point alone.

| Corner | Start | Solver | Operating point | Time | Sense flops |
|---|---|---|---|---|---|
| tt | all 240 nodesets (c3083a5) | Sparse | direct, 33 iterations | 54 s | all stable |
| tt | no nodeset | Sparse | direct, 66 iterations | 9.4 s | two at 0.8 V |
| tt | q nodesets | Sparse | direct, 67 iterations | 27 s | all stable |
| tt | q nodesets and 18 line nodes | Sparse | direct, 34 iterations | 25.5 s | all stable |
| tt | all 240 nodesets | KLU | dynamic gmin stepping, 241 iterations | 35 s | not read |
| tt | no nodeset | KLU | dynamic gmin stepping, 237 iterations | 4.1 s | ten at 0.8 V |
| tt | q nodesets | KLU | dynamic gmin stepping, 238 iterations | 13.6 s | ten at 0.8 V |
| tt | q nodesets, itl1 400 | KLU | direct, 121 iterations | 14.9 s | all stable |
| tt | q and qb nodesets, itl1 300 | KLU | direct, 121 iterations | 18.7 s | all stable |
| tt | q and line nodesets, itl1 300 | KLU | dynamic gmin stepping after 300 direct iterations, 441 in all | 55 s | not read |
| tt | q nodesets and q held by `.ic`, itl1 300 | KLU | direct, 121 iterations | 18.5 s | all stable |
| ff_cold | q nodesets, itl1 300 | Sparse | dynamic gmin stepping after 300 direct iterations | stopped | |
| ff_cold | all 240 nodesets, itl1 300 | KLU | true gmin stepping after the direct method and dynamic gmin stepping failed | stopped | |
| ff_cold | q nodesets and 25 on the outputs of the load inverters, itl1 300 | KLU | dynamic gmin stepping after 300 direct iterations | stopped | |
| ff_cold | q nodesets, itl1 300 | KLU | true gmin stepping | | TDC flop 0 at its metastable point |
| ff_cold | q nodesets, source stepping alone | KLU | source stepping, 377 iterations | 13 s | 27 at 0.81 V |
| ff_cold | q nodesets and q held by `.ic`, itl1 300 | KLU | true gmin stepping, 3035 iterations | 267 s | all stable |
| ff_cold | as above, gminsteps 0 | KLU | source stepping after 300 direct iterations, 662 in all | 85 s | all stable |

The whole sample 1 at tt with KLU took 33.4 s for the transient against 70.4 s with Sparse (matrix factoring 2.8 s against 16.5 s, solving 0.9 s against 12.5 s), with the same 1794 iterations and 470 time points, and printed the same five figures to all ten digits.

## Fix

The TDC and the replica no longer carry nodesets on their lines and clock paths, and the sense flop sets q alone, because qb follows from it. The lines bench solves with KLU, allows the direct method 300 iterations and goes on to source stepping, not gmin stepping, if the direct method fails. It holds q of every sense flop at 0 V by an initial condition through the whole operating point, so the latches keep one stable state whichever way the operating point is reached. After the transient it checks that q and qb of every sense flop stood more than half the supply apart at time 0.

The bench also ends its transient at the first time point after tap 32 has been read, in place of running on to 4.5 ns. A `.meas` line repeats the control section's reading of tap 32 and ngspice's autostop ends the transient there, so the time points up to it are those of the whole run. A pause at a breakpoint (`stop when`) does the same, but ngspice then reports the analysis as interrupted, which the project's ngspice runner counts as a failure.

The characterizer bench includes the replica line and the sense flop, and its operating point at tt (KLU, direct method) went from 74 iterations and 5.5 s to 93 iterations and 3.1 s with the fewer nodesets (the characterizer bench's deck at tt with its transient cut to 8 ns). The loop deck includes all three cells and was not rerun for this change.
