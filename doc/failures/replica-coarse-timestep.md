# Coarse time steps misread the replica line

## What was seen

The first characterizer bench ran with a maximum step of 50 ps, and a short run (four frames a reading) took about 9 minutes of CPU for each microsecond, far too slow for four readings. With the maximum step raised to 0.5 ns or 4 ns the run became fast, but the loop no longer measured the line. In the tap-32 reading the replica output rose 1.28 ns after its input in three frames out of four, which is the tap-0 delay, and only the last frame showed the 32 stages. The comparator also returned a 1 with C_int 37 mV below vref, and the measured CK edges moved by 0.3 ns.

With the comb in place, the tap-0 reading still carried a few frames whose charge stood out from their neighbours: frames 4, 7, 10 and 14 at every corner, by +0.28 mV of C_int at ss_hot (about 110 ps of pump current) and by -0.12 mV at ff_cold. At ss_hot they accounted for about half of the 2.9% reading error of that run.

## Cause

ngspice with the kit's transistor models does not hold the delay of a fast inverter line to its truncation-error tolerance when it is allowed to step across the edges. A study of the replica line alone, driven through a kit mux and loaded by a kit AND gate, gave these 32-stage delays (tap 32 less tap 0) against a run with 5 ps steps throughout:

| Steps | 32-stage delay | Error | CPU |
|---|---|---|---|
| 5 ps throughout | 1280 ps | reference | 177 s |
| 20 ps throughout | 1300 ps | +1.6% | 40 s |
| 50 ps throughout | 1447 ps | +13% | 19 s |
| 200 ps throughout | 1403 ps | +9.6% | 6 s |
| up to 1 ns | 1461 ps | +14% | 3 s |
| up to 1 ns, gear | 1349 ps | +5.4% | 6 s |
| up to 1 ns, trtol=1 | 1291 ps | +0.8% | 8 s |
| up to 1 ns, trtol=0.3 | 1283 ps | +0.2% | 12 s |
| up to 1 ns, breakpoints every 80 ps over the rising edges | 1291 ps | +0.8% | 8 s |
| up to 1 ns, breakpoints every 120 ps over the rising edges | 1324 ps | +3.4% | 6 s |

The error is not monotonic in the step, so a coarse run cannot be corrected afterwards. A short maximum step everywhere costs five to twenty times the CPU time. The dynamic comparator has the same weakness: when the whole regeneration falls inside one step, the latch settles on the side that the step favours.

## Fix

The bench places breakpoints every 80 ps (comb_spacing) over the rising edge that a frame sends down the line (S0, or S1 in a frame that selects S1), which covers the line, the AND gate and the pump switches at every corner, and over 1.6 ns after CK, where the comparator decides. The line's comb runs over a 7 ns window (comb_window) in the lead-in frame of each reading and, in the frames after it, until 0.8 ns (comb_margin) past the delay to the line's output that the lead-in frame measured. It does so with one PWL source that drives nothing, which the control section fills frame by frame once the bit that selects the edge is known (see the failure note on a comb altered after its last corner). Elsewhere the step may grow to 4 ns. A frame that selects S0 sends nothing down the line at the rising edge of S1, and the pump does not switch there. The falling edges of the line are left coarse because they set no measured time: the pulses end with S1.

The odd frames came from the one edge that the first comb left out, the falling edge of S1 and S0, where both pump pulses end. A waveform run of the tap-0 reading at ss_hot showed steps of up to 260 ps there, and in the odd frames one step spanned the end of both pulses: the charge pulse ended 50 ps late and the discharge pulse 67 ps early. The comb now also places breakpoints every 80 ps over 1.6 ns after that edge. The same waveform run then showed no odd frame (the frame charges follow C_int smoothly), for 2% more CPU time in that run (211 s against 207 s).

The direct delay in the bench is measured on the same replica, in the same run, so the delta-sigma reading and its reference see the same edges. The 0.8% by which the comb reads the line slow against 5 ps steps applies to both.
