* characterizer fixture

* The deck sets tref and tfirst and drives reset_source, tap_source and omit_request.

* supplies, the characterizer on its own source
vsupply vdd 0 {vdd}
vcharacterizer vdd_chr 0 {vdd}
vground vss 0 0

* reference clock, 100 ps edges through 50 Ohm into a kit clock buffer
vclock clock_source 0 pulse(0 {vdd} {tfirst} 100p 100p {tref/2 - 100p} {tref})
rclock clock_source clock_pad 50
xref_buffer clock_pad vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4

* bias
xbias vdd vss ibias_n ibias_p bias_ref

* control inputs through kit buffers, as the logic drives them
xreset_buffer reset_source vss vss vdd vdd int_reset sky130_fd_sc_hd__buf_1
xtap_buffer tap_source vss vss vdd vdd tap sky130_fd_sc_hd__buf_1
xomit_buffer omit_request vss vss vdd vdd cal_omit sky130_fd_sc_hd__buf_1

* device under test and the logic's capture flop on chr_bit
xchr vdd_chr vss ibias_n ibias_p ref tap cal_omit int_reset vref chr_bit characterizer
xcapture ref chr_bit vss vss vdd vdd chr_captured sky130_fd_sc_hd__dfxtp_1
