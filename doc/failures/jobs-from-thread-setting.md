# signoff ran one job at a time after the thread setting

## What was seen

The first clean-clone CI run after the Makefile began to export OMP_NUM_THREADS=1 started `signoff run -j 1`, so every bench ran in turn. It was stopped after 10 minutes.

## Cause

The Makefile took signoff's job count from `nproc`, and GNU nproc reports OMP_NUM_THREADS when it is set. The variable that holds numpy to one thread a process therefore also held signoff to one job.

## Fix

The Makefile counts the cores with `nproc` run without OMP_NUM_THREADS and OMP_THREAD_LIMIT, and the benches keep their one thread each.
