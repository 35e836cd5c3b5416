# Bias reference: start-up held a false operating point

## Symptom

The first bias reference gave 2 µA instead of 10 µA at tt and -40 °C, and less than 1 µA at ss below 125 °C, with the start-up sense node still high.

## Cause

The start-up device connected ibias_p to ibias_n while the sense node was high. That path is itself a stable state: both lines sat near 0.6 V, the sense device (a regular NMOS) was too weak at that gate voltage to pull the sense node down, and the kick stayed on. A second version kicked the CTAT core by pulling its PMOS diode down, which holds the follower's drain at ground, so that core could not start at all.

## Fix

Each core has its own start-up. The PTAT kick pulls the PMOS diode gate to vss (not to ibias_n), and the CTAT kick lifts the follower's gate from vdd. The sense devices are low-threshold NMOS, 4 µm wide, against pull-ups of about 1 µA. Both cores start from a supply ramp at every corner and at the crossings (see the bias reference's start-up note in the DCO user guide).
