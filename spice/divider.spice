* divider: programmable divider, ratios 8 to 31

* Input buffer, also the restore stage's load in the dco bench
.subckt divider_input vdd vss in clk0
* small first inverter keeps the load on the restore stage low
xin1_n in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin1_p in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second inverter drives the first cell's nine clocked gates, about 20 fF
xin2_n clk0 in_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xin2_p clk0 in_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends divider_input

.subckt divider vdd vss in ratio4 ratio3 ratio2 ratio1 ratio0 div_clk

* Buffer the input
xinput vdd vss in clk0 divider_input

* Chain four 2/3 cells
* cell 3 runs with mod_in high, so it divides by 2 or 3 in every output period
xcell0 vdd vss clk0 ratio0 mod1 fo0 mod0 tspc23
xcell1 vdd vss fo0 ratio1 mod2 fo1 mod1 tspc23
xcell2 vdd vss fo1 ratio2 mod3x fo2 mod2 tspc23
xcell3 vdd vss fo2 ratio3 vdd fo3 mod3 tspc23

* Extend the range
* with ratio4 low, cell 2 sees mod_in held high and ends the chain, so the ratio is 8 + ratio2..ratio0
xext mod3 ratio4 vss vss vdd vdd mod3x sky130_fd_sc_hd__or2b_1

* Select the output
* mod_out of the last cell in use is high for one of its input periods, which holds every swallowed period
xsel mod2 mod3 ratio4 vss vss vdd vdd div_sel sky130_fd_sc_hd__mux2_1
xdrv div_sel vss vss vdd vdd div_clk sky130_fd_sc_hd__clkbuf_2

* Wire estimates
cw_mod0 mod0 vss 1f $ unused output of cell 0, 10 um stub
cw_fo3 fo3 vss 1f $ unused output of cell 3, 10 um stub
cw_mod2 mod2 vss 3f $ 30 um of met1 to cell 1 and the output select
cw_mod3 mod3 vss 3f $ 30 um of met1 to the range gate and the output select
cw_sel div_sel vss 2f $ 20 um of met1 to the output buffer

.ends divider
