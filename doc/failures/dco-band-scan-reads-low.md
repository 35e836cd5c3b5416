# DCO bands stepped in one transient read low

## Symptom

A development version of the dco bench stepped the band code from band to band within one transient at a fixed fine code, with 100 ps edges, and timed four periods after giving each new band two periods to settle. At tt, code 0, the bands reached by a band change read 0.66% to 1.0% below the same bands run from their own operating point (bands 2 and 4 to 8, against the dco bench at commit 93e7915), while the bands that started their transient from the operating point (bands 0, 1 and 3) agreed within 0.06%. The run was on the schematic and was stopped after band 8.

## Cause

Not traced to a device. The likely cause, not checked in a run, is the capacitor units that a band change switches off. Their bottom plates are left floating at the level they had at that instant, while a run from the operating point starts them at the level of the DC solution, and the difference did not decay within the four timed periods. The model's band scans may carry the same offset, since two readings of one point in different windows differed by up to 0.64% (loop model guide, Parameters).

## Fix

The dco bench keeps one transient from the operating point for every band and code, so every band edge is measured the same way, and saves its time elsewhere (the divider's front as the load, KLU, source stepping and shorter windows). A scan would need a settling time long enough to match the separate runs, which has not been measured.
