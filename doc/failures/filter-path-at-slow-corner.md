# Loop filter: error-to-code path too slow at the slow corners

## Symptom

A timing estimate of the whole logic at 62.5 MHz, with a 5% late derate, fails in the loop filter. The path runs from the captured TDC word through the ones count, the slip rule, the products of the error with the scales and the adders and clamps to the fine code register, one whole period later. The design review had put this path at about 10 ns at ss_100C_1v60.

| Synthesis | Library | Worst slack | Worst path |
|---|---|---|---|
| generic synth, abc with the library and a 16 ns target, before the fix | tt_025C_1v80 | −2.37 ns | word to code, 18.2 ns |
| the same, after the fix | tt_025C_1v80 | +0.02 ns | |
| the same, after the fix | ss_n40C_1v76 | −13.1 ns | word to code |
| the same, after the fix | ss_100C_1v60 | −15.7 ns | word to code |
| Kogge-Stone adders and the stock flow's abc_speed script, after the fix | ss_100C_1v60 | −6.5 ns | word to code, about 22 ns |
| the same, after the verdict, slope and input stages were registered | ss_100C_1v60 | −8.8 ns | word to code |

The estimate is not the OpenROAD flow. The logic was synthesised with Yosys (read_slang and synth, then dfflibmap and abc with the corner's sky130_fd_sc_hd library), and OpenROAD ran repair_design and repair_timing on that netlist without placement and with negligible wire RC, ideal clocks of 16 ns (ref_clk) and 3 ns (div_clk), inputs at zero delay and a 5% late derate. Real wires will only lengthen the paths. The two runs with the faster recipe differ by 2.3 ns on the same path because ABC maps the arithmetic differently each time. At ss_100C_1v60 other paths miss as well, by up to 8.6 ns for the shared multiplier of the normalisation and by 2 to 5 ns for single adders and comparisons of the characterizer's verdict, the gain reader and the sequencer's targets, so the whole logic needs about twice the period at that corner.

## Cause

The first version of the falling-edge filter computed the clamped integrator, subtracted the proportional product and then added the shaping fraction, three carry chains in a row behind the products. A second half-period path ran from CTRL.shaping on the rising edge into the same adders. After the fix the products themselves remain: a 32-bit ones count, an 8 by 24-bit product and one 36-bit sum, which do not fit in 16 ns at the slow corners.

## Fix

The output is now formed for each state of the integrator's clamp in parallel, as one sum of the integrator, the products and the shaping fraction, and the clamp only selects among them. The clamps compare sign and upper bits instead of subtracting. The shaping control is taken on the falling edge. This is bit for bit the same arithmetic, and the loop logic testbench and the logic bench pass unchanged. It closes tt_025C_1v80 in the estimate but not the slow corners, so the slow corners stay open. Closing them needs a decision on the loop, for example a second period for the arithmetic (a loop delay of 2.5 cycles with gains designed for it) or a shorter error path of lower precision, and the model's bandwidth and margin rows would then have to be judged again.

## Re-timed filter

The decode now takes the position of the thermometer's edge behind a majority filter in the half period before the falling edge, which captures the error instead of the word. The slip rule selects full scale after the products. The code takes the integrator before the current error with the sum of both scales rounded to 2^−12 code, and the integrator's adder and clamp no longer lie on the path to the code. Each product of the normalisation has its own multiplier and two periods, declared as multicycle paths.

An estimate of `loop_filter` alone at ss_100C_1v60 (the stock synthesis recipe with the Kogge-Stone carry map and abc_speed, OpenROAD repair without placement, 5% late derate, 1 ns input delay after the falling edge, multicycle paths declared) gave these results, on the RTL of commit b06a496:

| SYNTH_ARGS | Worst setup slack | Worst path |
|---|---|---|
| -booth | −4.10 ns | integral scale to integrator, through ripple chains of half and full adders |
| -noabc -booth | −0.56 ns | integral scale to integrator |
| -noabc | +0.02 ns after repair | integrator |

With SYNTH_ARGS empty only the dropped variant below was run.

A variant that also moved the integrator's adder into the code's period missed by 5.1 ns with SYNTH_ARGS empty and by 7.6 ns with -booth, and was dropped, because the adder and clamp then lie in series with the code's own adder. The flow must use SYNTH_ARGS = -noabc.

## Whole logic

The first estimate of the whole logic with the re-timed filter (`make synth-estimate`, SYNTH_ARGS = -noabc, the multicycle paths not yet declared, the TDC word 2.6 ns after the rising edge) missed at ss_100C_1v60 by 4.6 ns. Apart from the undeclared products, three paths into or out of the filter missed:

| Path | Slack | Fix |
|---|---|---|
| fine code through the sequencer's pull-in check into the restart and its cancel fan-out, half a period | −1.29 ns | the sequencer judges a copy of the code taken on the rising edge (the note on the pull-in check) |
| TDC word through the decode to the captured error, half a period | −1.23 ns | the input delay taken from the sense flops' settling at ss_hot, 1.89 ns, as 2.0 ns; the highest one found for every bit in parallel instead of by halves, and the edge position found by a second search on the word moved up a bit, so that the error is the index with bit 4 inverted and the dither's two low bits, without an adder |
| Gray count through its conversion, the count's step and the slip rule into the code's adder | −0.87 ns | the code and the integrator are formed for the error's products and for full scale of either sign in parallel, and the slip only selects among the clamped results |

Each fix keeps the arithmetic bit for bit: the filter's and the decode's known-answer tests against the model, the loop logic testbench and the logic bench pass unchanged. After them, with the multicycle paths declared, the worst setup slack at ss_100C_1v60 is +0.017 ns (the error through the integral product into the integrator) and at ff_n40C_1v95 +3.8 ns; the logic guide gives the run. The margin at the slow corner is small, and the placed and routed flow will add wire delay that this estimate leaves out.

