# Device bypass moved the DCO frequency

## Symptom

With `.option bypass=1` the loop deck ran 23% to 27% faster, and the divided period at the preset code came out 0.6% shorter than the oscillator fixture predicts.

## Cause

Bypass reuses a device's last evaluation while its terminal voltages and its predicted current move less than the tolerances (reltol of the value plus vntol or abstol). The current is then taken from the linearisation at the old point, but the stored charges are not moved with it, so a device that drifts slowly through many bypassed iterations loses charge. In the ring the starving devices and the DAC mirrors move slowly. The effect depends on the time points, so it changes with whatever else the deck is doing.

These runs show it, all on the oscillator fixture at tt with 20 ps or 25 ps steps unless stated:

| Quantity | Without bypass | With bypass |
|---|---|---|
| Band 15, code 442 | 998.64 MHz | 1001.77 MHz (+0.31%) |
| Gain between codes 205 and 819 | 441.8 kHz a code | 437.6 kHz a code (-1.0%) |
| Phase gained in 40 ns after fine code 511 to 512, band 16 (the DAC of the first loop) | 320 ps | 374 ps (+17%) |
| Divided edges of the loop deck against the placement run, sixth edge | 10 ps apart | 56 ps apart |
| TDC transfer at 20 ps steps, 24 skews | step 40.93 ps, zero skew 24.23 ps | the same codes |

A tighter reltol keeps bypass from drifting, but it also tightens the truncation error, and with reltol=1e-4 the fixture took 2.4 times as many time points. KLU against the default sparse solver made no difference to the frequency.

## Fix

The loop bench does not set bypass. The TDC would tolerate it, but the DCO's frequency would then depend on the activity of the other blocks, and a fine code step would move the phase by a different amount than the circuit does, which is what the lock test is about.
