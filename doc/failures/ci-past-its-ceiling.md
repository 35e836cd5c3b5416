# CI run past its ceiling

## Symptom

The project's CI run (pytest, then `signoff run signoff/hunker_tick.toml` with eight jobs at once) did not end within its 120 minutes, so nothing it judged landed. A clean-clone run of nearly the same commit on this machine, with an empty HOME, shows where the time went. In that run the loop bench at tt was still reading the TDC's dither after its whole run at minute 106 of signoff, and the loop bench at ff_cold had only just started its short run.

## Cause

The jobs started in the order of the rows of the limits file. The dco and characterizer jobs held six of the eight slots for 37 to 63 minutes, and the 24 lines samples ran two at a time for 28 minutes, so the loop bench, the longest job, started only at minute 28. With every slot busy, each job ran 1.5 to 3 times slower than alone. The jobs' wall times in that run, in minutes from the start of signoff, were:

| Job | Start | End |
|---|---|---|
| dco tt, ss_hot, ff_cold | 0 | 39, 37, 59 |
| characterizer tt, ss_hot, ff_cold (16 frames) | 0 | 51, 51, 63 |
| lines, 24 samples | 0 | 28 |
| loop tt (whole run, 53 cycles) | 28 | over 106 (the run itself 3877 s of CPU, 73 s a cycle) |
| loop ss_hot (two-run form) | 28 | 72 |
| loop ff_cold (two-run form) | 37 | over 107 (the settling run alone 3037 s of CPU) |
| divider tt, ss_hot, ff_cold | 39 to 51 | 46 to 61 |

The ff_cold settling run took three times the CPU of the one at ss_hot, because the TDC's lines need about 11 Newton iterations a time point at −40 °C against 4.5 at ss_hot, and the characterizer doubled the cost of each iteration (note on the settling run's CPU at ff_cold).

## Fix

- The dco bench loads the restore with the divider's front (its input buffer and two cells) in place of the whole divider, solves each operating point by source stepping and sizes each window from its estimate, which halves its CPU (DCO guide, Run time of the dco bench).
- The characterizer bench reads 8 frames a reading in place of 16, which the end residue's bound allows at every corner (characterizer guide, Reading length).
- The loop's settling run leaves out the characterizer, whose first reading ends thousands of cycles after the run, and the whole run at tt keeps a settling allowance of 12 cycles in place of 20, 45 cycles in all (loop guide).

- The loop bench takes the two-run form at tt as well, since three settings of the whole deck cut its cost a cycle by 15% at most, and the whole run at tt runs outside CI as `make loop` (loop guide, Simulation settings and run time). In a side-by-side run at tt the bench took about half the CPU of the whole-run form.
- The loop decks reach their operating point by source stepping (note on the short run's operating point at ff_cold), which cut the short run's operating point at ff_cold to a fifth of its iterations.

The TDC's Newton failures at −40 °C are not solved (note on Newton failures in the TDC at −40 °C), so the loop bench at ff_cold is now the longest loop job.
