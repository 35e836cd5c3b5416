* characterizer: delta-sigma loop around the replica line
.subckt characterizer vdd vss ibias_n ibias_p ref tap cal_omit int_reset vref chr_bit

* tie cell
xtie vss vss vdd vdd high low sky130_fd_sc_hd__conb_1

* synchronise int_reset, set at once, released on the falling edge of ref
* The logic moves int_reset on a rising edge. Releasing on the falling edge keeps the
* release of the counter reset half a period away from the counter's clock. The set also
* gives the flop a defined state at the operating point.
xset_b int_reset vss vss vdd vdd set_b sky130_fd_sc_hd__inv_1
xsync ref low high set_b vss vss vdd vdd reset reset_unused sky130_fd_sc_hd__dfbbn_1
xreset_b reset vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_2

* Johnson counter, S0 S1 and CK
xjohnson0 ref q1_b reset_b vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
xjohnson1 ref q0 reset_b vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xck q1 vss vss vdd vdd q1_b sky130_fd_sc_hd__inv_1
xs0 q0 q1 vss vss vdd vdd s0 sky130_fd_sc_hd__and2_1
cw_q0 q0 vss 5f $ S1 to its gate, the AND gates, the counter and the enable, 30 um of met1

* register the comparator bit and the omission on the falling edge after CK rises
* sample is high for the one reference period after CK rises
xsample q0 q1 vss vss vdd vdd sample sky130_fd_sc_hd__nor2_1
xbit_hold chr_bit compare sample vss vss vdd vdd bit_next sky130_fd_sc_hd__mux2_1
xbit ref bit_next reset_b vss vss vdd vdd chr_bit sky130_fd_sc_hd__dfrtn_1
xomit_hold omit cal_omit sample vss vss vdd vdd omit_next sky130_fd_sc_hd__mux2_1
xomit ref omit_next reset_b vss vss vdd vdd omit sky130_fd_sc_hd__dfrtn_1

* select S1 or S0, drop omitted S0 pulses, delay, align the falling edge with S1
* S1 passes the same two gates as S0, so the rising edges at the mux stay one reference
* period apart; that period is the unit of every count.
xs0_omit omit s0 vss vss vdd vdd s0_kept sky130_fd_sc_hd__and2b_1
xs1 high q0 vss vss vdd vdd s1 sky130_fd_sc_hd__and2_1
xs1_keep low s1 vss vss vdd vdd s1_kept sky130_fd_sc_hd__and2b_1
xselect s0_kept s1_kept chr_bit vss vss vdd vdd line_in sky130_fd_sc_hd__mux2_1
xline vdd vss line_in tap line_out replica_line
xalign line_out q0 vss vss vdd vdd sd sky130_fd_sc_hd__and2_1
cw_line_in line_in vss 3f $ mux to the replica input, 20 um of met1
cw_line_out line_out vss 3f $ replica output to the AND gate, 20 um of met1

* pump drive, true and complement with one gate delay each
xup_n s0 vss vss vdd vdd up_n sky130_fd_sc_hd__buf_1
xup_p s0 vss vss vdd vdd up_p sky130_fd_sc_hd__inv_1
xdn_n sd vss vss vdd vdd dn_n sky130_fd_sc_hd__buf_1
xdn_p sd vss vss vdd vdd dn_p sky130_fd_sc_hd__inv_1

* pump, integrator and comparator
xpump vdd vss ibias_n up_p up_n dn_p dn_n cap charge_pump
xintegrator vdd vss reset reset_b cap vref integrator
xcompare vdd vss q1_b cap vref compare comparator
.ends characterizer
