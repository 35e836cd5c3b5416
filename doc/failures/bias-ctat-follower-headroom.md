# Bias reference: CTAT core without headroom

## Symptom

In the first bias reference with a CTAT core, the output current fell to 6 µA at tt and -40 °C and rose with temperature, although the core was meant to give a falling current. At ss and -40 °C its start-up never released.

## Cause

The CTAT core stacks a PMOS diode, the follower and the resistor between the supplies. The regular PMOS diode needs about 1.25 V at -40 °C, and the resistor holds the follower's source at about 0.6 V, so the follower was left with 30 mV between drain and source. It ran in triode, the loop settled away from its design point, and the sense device of the start-up never saw the resistor voltage it waits for.

## Fix

The PMOS diode of the CTAT core and its two mirrors are low-threshold devices (pfet_01v8_lvt, about 0.75 V at -40 °C), which leaves the follower 0.2 V or more at ss, 1.71 V and -40 °C. The start-up was rerun from a supply ramp of 10 ns and of 10 µs at tt, ss_hot, ff_cold, ss at -40 °C and ff at 125 °C with 1.71 V, and the core reached its current in every case.
