# A register write lost as reset is released

## What was seen

The logic bench case ratio_write_bias_wait begins a RATIO write in every cycle from the release of rst_n to the end of the bias wait. On the RTL before this case, the write begun in the cycle of the release completed without pslverr and was lost, and the loop locked at N = 16.

## Cause

The register block runs on the internal reset, which the top releases through two flops. pready was tied high, so a transfer whose access phase fell before that release completed while the registers were still held in reset.

## Fix

pready follows the internal reset. A transfer in those two cycles waits in its access phase and completes once the registers run, and every one of the 33 write timings now locks at the new N with the bias wait unchanged.
