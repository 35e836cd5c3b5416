# Model bench stopped on its lowest tone at ss_hot

## Symptom

The model bench at ss_hot measured its blocks and wrote its parameter file, and then stopped in the bandwidth of the provisional window with "the response starts at 1.111-0.045j, not at +1: wrong gain or sign". The bench at ff_cold, run beside it, finished.

## Cause

The bandwidth fit takes the response at the lowest tone for the loop's response at DC and requires it within 10% of +1. The lowest tone lay at 4 cycles a record, 244 kHz. With the product's gains (0.135 and 0.008, 1.5-cycle delay) the closed loop already rises above 1 there: the linear model gives 1.07 at a loop gain of 1 and 1.10 at 0.7, and in the provisional window at ss_hot the loop gain falls to 0.66. The loop's gain and sign were right.

## Fix

The tones now start at one cycle a record, 61 kHz, where the linear model gives 1.005 to 1.007 over loop gains of 0.7 to 1.25. The crossings of the -3 dB point lie between tones of 33 to 66 cycles a record, so the bandwidth figures do not move. The ss_hot figures then came from `python -m model.figures` on the parameter file of that run (model guide, Results).
