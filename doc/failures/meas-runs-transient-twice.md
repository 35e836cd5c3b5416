# A measurement in the deck ran the transient twice

## What was seen

The first pump-offset run of the model bench at tt and −40 °C wrote its table after 405 s, and ngspice then went on at full load for minutes more. Its log held "Error: no such vector as v(temperature_probe)" and a second "Doing analysis" after the control section had ended.

## Cause

The deck had its transient as a `.tran` line with `run` in the control section, as the characterizer bench has, and the model bench's header for a temperature end adds a `.meas tran` line that reads the temperature. In batch mode ngspice runs the netlist's analysis once more after the control section when the deck holds a `.meas` line. A small RC deck repeats it: with a `.meas` line it reports its data rows twice, without one once. The `.save` list of the deck also left out the probe's vector, so the measurement failed in both runs.

## Fix

The pump deck (`model/pump.py`) starts its transient with `tran` inside the control section, as the model bench's other decks do, and saves the probe's vector when the header holds it. The characterizer bench has no `.meas` line of its own and runs once. Any deck that adds a `.meas` line must start its analysis from the control section or run it only from the netlist.
