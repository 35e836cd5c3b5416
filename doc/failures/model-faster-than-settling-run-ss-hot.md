# Model settles faster than the settling run at ss_hot

## Symptom

At ss_hot the loop model, run from the settling run's presets (band 9, code 566, TDC step 53.83 ps) and its start error of 294.8 ps, gives model_error_pct = 25.5% over the first 16 cycles, against the 20% that model_agreement allows. Both responses hold the same first two cycles (294.8 ps, then 293.0 ps in the model and 286.3 ps in the run). From the first code step on, the model's phase falls by 43 ps to 48 ps a cycle, the settling run's by 32 ps to 41 ps. The model crosses zero at cycle 10 and undershoots to −76 ps by cycle 16, while the run crosses zero at cycle 13 and reaches −41 ps at cycle 19.

## Cause

Not found yet. The run's first code step is 566 to 559, two cycles after the first filtered sample, as the model's timing has it. The oscillator of the settling run and the model's DCO both pass through the same readings of band 9 (318 kHz a code between codes 512 and 566), and the dither shifts of the model come from a TDC run at ss_hot (0, 0.243, 0.499 and 0.746 steps). The next checks are the model's code sequence against the run's, cycle by cycle, and the TDC's transfer at leads of four to six steps, where the 12-skew straight-line fit may not hold.

Later runs of the bench through `signoff sim` give 22.8% at ss_hot (48-cycle settling run) and 23.1% at tt (whole run on transistors), so the model settles faster at tt as well. Two findings point at the oscillator's frequency a code near the preset, not at the filter or the TDC:

| Check | Model | Transistor or settling run |
|---|---|---|
| tt, codes two to eleven cycles after the first filtered sample | 480, 481, 479, 482, 482, 482, 484, 484, 485, 485 | 480, 481, 481, 482, 482, 483, 483, 484, 484, 486 |
| tt, phase lost in a cycle at code 482 | 37.4 ps (997.67 MHz) | 28.6 ps (about 998.2 MHz) |
| tt, phase lost in a cycle at code 484 | 23.2 ps (998.55 MHz) | 16.5 ps (about 998.97 MHz) |
| ss_hot, frequency at code 558 | 997.15 MHz | 997.35 MHz in the settling deck |

At tt the codes agree to within two, but near code 482 the model's DCO gives about 440 kHz a code below the preset where the phase that the whole run loses a cycle gives 290 kHz to 330 kHz. The model's DCO (`Dco.from_points`) draws a PCHIP curve through the bench's readings, which at tt are bunched near the preset (487 and 489 differ by 0.90 MHz) and have none between 205 and 487. The settling deck draws straight lines between the same readings, so at ss_hot the two differ by 0.19 MHz at code 558, about 3 ps a cycle. Neither finding has been shown to account for the whole difference.

The runs of the loop bench on the later form (short run beside the settling run) were compared again offline, with the model's oscillator drawn three ways through the same readings of the band in use. The transistor responses are the bench's own logged ones, and the TDC values are those that the bench read:

| Run (loop bench through `signoff sim`, schematic) | Readings of the band | PCHIP through every reading | straight lines between readings | least-squares parabola |
|---|---|---|---|---|
| ss_hot, settling run with a 9 fF load for the characterizer's flops | 205, 512, 566, 570, 591, 819 | 22.3% | 15.9% | 11.0% |
| ff_cold, the same form | 205, 512, 532, 534, 546, 819 | 23.5% | 12.1% | 5.1% |
| tt, a 20-cycle whole run at reltol 1e-3 (a trial, not the bench's setting) | 205, 485, 486, 505, 512, 819 | 102.4% | 4.7% | 7.8% |

The readings near the preset lie one to four codes apart and scatter by 0.01% to 0.03%, as much as one code moves them (at tt with reltol 1e-3, codes 485 and 486 read 1000.29 MHz and 1000.38 MHz, 90 kHz apart against about 400 kHz a code). PCHIP passes through each reading and turns that scatter into the local gain near the preset, where the loop spends its first cycles. That is the cause of most of the difference.

## Fix

The bench's model now draws the band in use as a least-squares parabola through its readings, sampled at nine evenly spaced codes, as the model's own tuning curves average their scatter with a least-squares cubic. `tests/test_loop_deck.py` checks that the fit keeps the gain of a bowed band read at close codes with 0.02% scatter, and reads twice the gain as twice the gain. The settling deck still draws straight lines between the readings.

At ss_hot a settling run with the characterizer's five flops as the reference's load, in place of the 9 fF capacitor, settles more slowly (51 ps at cycle 9 against 42 ps) and gives 26.8% with PCHIP and 14.8% with the parabola. In the whole CI run at commit 2190bfc, with the parabola and the flops, model_error_pct was 12.1% at tt (whole run), 14.9% at ss_hot and 5.8% at ff_cold (settling runs), so model_agreement is met at every corner (loop guide, Results). The transistor side still settles a little more slowly and undershoots less than the model.
