* DCO fixture
.include ../spice/bias_ref.spice
.include ../spice/fine_dac.spice
.include ../spice/dco_core.spice
.include ../spice/dco_restore.spice
.include ../spice/clk_buffer.spice

.subckt dco_fixture vdd vss vdd_aux band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ibias_n ibias_p clk_out div_in

* Code drivers, powered from vdd_aux so the DCO supply carries the DCO alone
xdb4 band4 vss vss vdd_aux vdd_aux b4 sky130_fd_sc_hd__buf_1
xdb3 band3 vss vss vdd_aux vdd_aux b3 sky130_fd_sc_hd__buf_1
xdb2 band2 vss vss vdd_aux vdd_aux b2 sky130_fd_sc_hd__buf_1
xdb1 band1 vss vss vdd_aux vdd_aux b1 sky130_fd_sc_hd__buf_1
xdb0 band0 vss vss vdd_aux vdd_aux b0 sky130_fd_sc_hd__buf_1
xdf9 fine9 vss vss vdd_aux vdd_aux f9 sky130_fd_sc_hd__buf_1
xdf8 fine8 vss vss vdd_aux vdd_aux f8 sky130_fd_sc_hd__buf_1
xdf7 fine7 vss vss vdd_aux vdd_aux f7 sky130_fd_sc_hd__buf_1
xdf6 fine6 vss vss vdd_aux vdd_aux f6 sky130_fd_sc_hd__buf_1
xdf5 fine5 vss vss vdd_aux vdd_aux f5 sky130_fd_sc_hd__buf_1
xdf4 fine4 vss vss vdd_aux vdd_aux f4 sky130_fd_sc_hd__buf_1
xdf3 fine3 vss vss vdd_aux vdd_aux f3 sky130_fd_sc_hd__buf_1
xdf2 fine2 vss vss vdd_aux vdd_aux f2 sky130_fd_sc_hd__buf_1
xdf1 fine1 vss vss vdd_aux vdd_aux f1 sky130_fd_sc_hd__buf_1
xdf0 fine0 vss vss vdd_aux vdd_aux f0 sky130_fd_sc_hd__buf_1

* Oscillator
xbias vdd vss ibias_n ibias_p bias_ref
xdac vdd vss ibias_p f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 fine_i fine_dac
xcore vdd vss ibias_p b4 b3 b2 b1 b0 fine_i ring dco_core

* Clock path to the serializer
xrestore_clk vdd vss ring restored dco_restore
* cw_restored: 30 um of met1 from the restore to the buffer
cw_restored restored vss 5f
xbuffer vdd vss restored clk_out clk_buffer

* Serializer clock root
xload1 clk_out vss vss vdd_aux vdd_aux load1 sky130_fd_sc_hd__clkbuf_16
xload2 clk_out vss vss vdd_aux vdd_aux load2 sky130_fd_sc_hd__clkbuf_16
* cw_clk_out: the serializer's clock wire, 100 fF
cw_clk_out clk_out vss 100f

* Divider path
xrestore_div vdd vss ring div_in dco_restore

.ends dco_fixture
