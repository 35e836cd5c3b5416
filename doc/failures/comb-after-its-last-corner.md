# An altered comb was ignored after its last corner

## What was seen

The characterizer bench lays its timestep comb one frame at a time: the transient stops after each decision, the control section alters the PWL of the comb source, and the run resumes. In the first trial, on a small RC deck, the teeth of the second comb never became time points. The steps after the resume were those of a run without a comb.

## Cause

ngspice sets the breakpoints of a PWL source one corner at a time, and only once the time has passed a threshold that the source keeps. When the time passes the last corner of a PWL without a repeat, the source moves that threshold to the end of the run and never looks at its corners again. An `alter` of the corners does not reset the threshold. The first comb of the trial ended before the stop, so the source had already given up.

A `stop when time > t` also places a breakpoint at t, which costs a few short steps if t is not a breakpoint already.

## Fix

Every comb that the bench lays ends with a corner on the next rising edge of the reference, after the stop, and one more far beyond the run. At the stop the source therefore still waits for that edge, and from there it takes its next corner from the new comb. The stops fall on falling edges of the reference source, which are breakpoints already. A run of the small deck that stopped and altered its comb in this way gave time points and node voltages identical to a run with the whole comb laid at the start.
