# Settling deck without an operating point

## Symptom

The settling run of the loop bench (behavioural oscillator and divider, transistor TDC and characterizer, the product's logic) found no operating point at tt. Dynamic gmin stepping and true gmin stepping both failed, and source stepping was still running after several minutes of CPU, in each of two attempts. The whole deck on transistors, with the same logic, TDC and characterizer, reaches its operating point at tt by dynamic gmin stepping.

## Cause

The behavioural phase integrator is not the cause. A copy of the deck with the integrator replaced by a fixed source failed in the same way. The settling deck lacks the ring, the fine DAC and the divider, which load the bias reference and whose initial conditions the whole deck carries. The block that makes the difference was not found, because each attempt at the operating point costs several minutes of CPU on the loaded machine.

## Fix

The settling run and its placement run start from their initial conditions without an operating point (`uic`). In the settling run this costs nothing that the loop sees. The oscillator and divider are behavioural and do not use the bias. The TDC has no bias either, and the first word that the filter takes comes at reference edge 1, at least 18 ns into the run. The characterizer's reading, which does use the bias, does not land within the run. The initial conditions hold the logic's outputs at their reset levels and the phase integrator at a quarter of the divided period, and the placement run starts in the same way, so the divided edges of the two runs agree.

The characterizer, and with it the bias reference, has since been left out of the settling run, so the TDC is the only block on transistors there (see the failure note on the settling run's CPU time at ff_cold). The run still starts from its initial conditions.
