# A parameter set on the command line did not reach the deck

## What was seen

The characterizer's mismatch runs were first written down as `signoff sim ... characterizer --corner tt --at pump_mismatch=-0.02`, and the long run as the same command with `--at frames=128`. The run folder of the second showed the frame count still at 16: the deck that signoff wrote held `.param frames=128.0` near its top and the bench's own `.param frames=16` further down.

## Cause

`--at` writes its parameter ahead of the deck, and ngspice takes the last definition of a parameter. A parameter that the deck defines for itself therefore keeps the deck's value. The mismatch command would have run with no mismatch at all and printed ordinary figures.

## Fix

The bench body (benches/characterizer_body.spice) no longer defines `frames` or `pump_mismatch`. Each deck sets both and then includes the body: benches/characterizer.sp for CI (16 frames, no mismatch), and characterizer_128.sp, characterizer_pump_plus.sp and characterizer_pump_minus.sp for the long and mismatch runs. Those three are benches of their own in benches/characterizer_runs.toml, which includes the project's configuration and gives the long run a time-out of its own, so CI never runs them. Check the first lines of a run's run.sp when a run depends on a parameter.

The mismatch no longer reaches the product through a parameter at all. The characterizer and the charge pump have no subcircuit parameters, and the two mismatch decks alter the multiplier of the pump's charge source in a control section of their own, which runs before the body's transient. Only `frames` is still set by each deck.
