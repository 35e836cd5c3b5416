* Divider stand-in with known answers
* The test prepends .param lines for vdd, fail_ratio, fail_period, fail8_period, high14, high18 and mode.

* Supplies
* the resistor on vdd_div draws exactly vdd^2/10k
vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
rload vdd_div 0 10k
vgnd vss 0 0

* Input clock and ratio sources, as the bench alters them
vclk src 0 pulse(0 {vdd} 250p 40p 40p 460p 1n)
vr4 rs4 0 0
vr3 rs3 0 0
vr2 rs2 0 0
vr1 rs1 0 0
vr0 rs0 0 0

* Decode the ratio
bratio ratio 0 v = max(floor(v(rs4)/vdd + 0.5)*16 + floor(v(rs3)/vdd + 0.5)*8 + floor(v(rs2)/vdd + 0.5)*4 + floor(v(rs1)/vdd + 0.5)*2 + floor(v(rs0)/vdd + 0.5), 1)

* Sense the input slope
* 1 pF from the input into an ammeter carries 1p times dv/dt
cslope src slope 1p
vslope slope 0 0

* Count rising input edges, one volt each
* between edges the count is pulled to the nearest whole number, so it never drifts
bcount 0 count i = max(i(vslope), 0)/vdd + (abs(i(vslope)) < 1e-4 ? 50m*(floor(v(count) + 0.5) - v(count)) : 0)
ccount count 0 1p
rcount count 0 1e12

* Flag fast inputs
* a 1 V/ns ramp restarts at each rising input edge, so its peak is the input period less the 40 ps edge
bramp 0 ramp i = i(vslope) > 1e-3 ? -v(ramp) : (time > 0 ? 1e-3 : 0)
cramp ramp 0 1p
rramp ramp 0 1e12
bpeak 0 peak i = v(ramp) > v(peak) ? v(ramp) - v(peak) : 0
cpeak peak 0 1p
rpeak peak 0 1e12
bfast fast 0 v = v(peak) < (fail_period - 40p)*1e9 ? 1 : 0
bfast8 fast8 0 v = v(peak) < (fail8_period - 40p)*1e9 ? 1 : 0

* Set the modulus
* fast inputs at the failing ratio, or at ratio 8, lose one input period; mode 2 adds one at every ratio
bmodulus modulus 0 v = v(ratio) - (v(fast) > 0.5 && abs(v(ratio) - fail_ratio) < 0.5 ? 1 : 0) - (v(fast8) > 0.5 && abs(v(ratio) - 8) < 0.5 ? 1 : 0) + (mode == 2 ? 1 : 0)

* Shape the output
* high for high14 input periods at ratio 14, high18 at 18, and N/2 rounded down otherwise; mode 1 holds it low
* the first rising edge follows input edge 5 below ratio 16 and edge 9 from 16 on, as in the divider
bphase phase 0 v = v(count) - (v(ratio) < 15.5 ? 5 : 9) + 0.5
bdiv div_raw 0 v = mode == 1 ? 0 : vdd*((v(phase) - v(modulus)*floor(v(phase)/v(modulus))) < (abs(v(ratio) - 14) < 0.5 ? high14 : (abs(v(ratio) - 18) < 0.5 ? high18 : floor(v(ratio)/2))))
rout div_raw div_clk 1k
cout div_clk 0 20f
