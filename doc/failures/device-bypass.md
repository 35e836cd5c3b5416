# Device bypass moved the DCO frequency

## Symptom

With `.option bypass=1` the loop deck ran 23% faster, and the divided period at the preset code came out 0.6% shorter than the oscillator fixture predicts.

## Cause

Bypass reuses a device's last evaluation while its terminal voltages move less than the tolerances. In the ring the starving devices move slowly, so their currents were reused across several time points. The fixture alone, at band 17 and code 205, ran at 879.3 MHz with 20 ps steps and at 882.5 MHz with bypass, a shift of 0.36%. KLU against the default sparse solver made no difference.

## Fix

The loop deck no longer sets bypass. Speed is not bought with simulator options that change a block's behaviour.
