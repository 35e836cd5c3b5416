# Model settles faster than the settling run at ss_hot

## Symptom

At ss_hot the loop model, run from the settling run's presets (band 9, code 566, TDC step 53.83 ps) and its start error of 294.8 ps, gives model_error_pct = 25.5% over the first 16 cycles, against the 20% that model_agreement allows. Both responses hold the same first two cycles (294.8 ps, then 293.0 ps in the model and 286.3 ps in the run). From the first code step on, the model's phase falls by 43 ps to 48 ps a cycle, the settling run's by 32 ps to 41 ps. The model crosses zero at cycle 10 and undershoots to −76 ps by cycle 16, while the run crosses zero at cycle 13 and reaches −41 ps at cycle 19.

## Cause

Not found yet. The run's first code step is 566 to 559, two cycles after the first filtered sample, as the model's timing has it. The oscillator of the settling run and the model's DCO both pass through the same readings of band 9 (318 kHz a code between codes 512 and 566), and the dither shifts of the model come from a TDC run at ss_hot (0, 0.243, 0.499 and 0.746 steps). The next checks are the model's code sequence against the run's, cycle by cycle, and the TDC's transfer at leads of four to six steps, where the 12-skew straight-line fit may not hold.

## Fix

None yet. The model_agreement row stays open at ss_hot with this figure.
