# Model read the DCO gain from plain counts

## Symptom

With the sweep over 64 divider start phases, the model's inverse gain at N = 14 moved by 2.5% to 4.7% with the phase at the three corners (model of commit 9b99312, parameters of the CI run on commit 6427a49). The least tracking bandwidth, 2.139 MHz at ff_cold and 2.142 MHz at ss_hot, came from the worst of these readings. The logic's gain reader does not quantise that coarsely, so the bandwidth rows judged readings that the logic does not make.

## Cause

The model's start-up still took the difference of two plain counts of 192 cycles, which the logic had replaced by weighted counts in commit 3e9ee5f (note on the gain count's quantisation). A plain count differs by only 43 to 82 edges between the two codes, so one count moves the inverse gain by 1.2% to 2.3%. The model also left out the gain reader's serial product and divisions, and ran its gain windows 197 cycles apart, where the logic's codes follow each other after 198.

## Fix

The model's counter now runs the gain windows cycle by cycle. It takes each sample one cycle after the code reaches the DCO, which is where the logic's two falling-edge flops and its rising-edge sample put it, and one a cycle after that. It forms the weighted counts as edge_window does, and the inverse gain and the preset code in the gain reader's integers. The reading runs 2 W + 88 cycles from the band search's done to PRESET. `tests/test_model_startup.py` runs the RTL gain reader on recorded count sequences and requires the model's results on the same samples. At N = 14 the spread over the phases fell to 0.6% to 1.1%. The least tracking bandwidth came out at 2.367 MHz at tt, 2.164 MHz at ss_hot and 2.152 MHz at ff_cold, all above the 2.10 MHz level at which the gain windows would have to grow (model guide, Weighted count of the gain reader).
