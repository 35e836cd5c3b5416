lines bench: stage delay of the TDC line and of its replica

.include ../spice/tdc.spice
.include ../spice/replica_line.spice

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* drive the TDC
* reference and divided clock rise together, so the flops sample with the divided edge mid-line
vref_source ref_source 0 pulse(0 {vdd} 0.2n 100p 100p 8n 16n)
vdiv_source div_source 0 pulse(0 {vdd} 0.2n 100p 100p 8n 16n)
xref_buffer ref_source vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_2
xdiv_buffer div_source vss vss vdd vdd div sky130_fd_sc_hd__clkbuf_2
xdither_tie vss vss vdd vdd dither_high dither_low sky130_fd_sc_hd__conb_1
xtdc vdd vss ref div dither_low dither_low
+ word31 word30 word29 word28 word27 word26 word25 word24 word23 word22 word21 word20 word19 word18 word17 word16
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0 tdc
cw_word31 word31 vss 5f $ route to the logic's capture flop and its input
cw_word30 word30 vss 5f
cw_word29 word29 vss 5f
cw_word28 word28 vss 5f
cw_word27 word27 vss 5f
cw_word26 word26 vss 5f
cw_word25 word25 vss 5f
cw_word24 word24 vss 5f
cw_word23 word23 vss 5f
cw_word22 word22 vss 5f
cw_word21 word21 vss 5f
cw_word20 word20 vss 5f
cw_word19 word19 vss 5f
cw_word18 word18 vss 5f
cw_word17 word17 vss 5f
cw_word16 word16 vss 5f
cw_word15 word15 vss 5f
cw_word14 word14 vss 5f
cw_word13 word13 vss 5f
cw_word12 word12 vss 5f
cw_word11 word11 vss 5f
cw_word10 word10 vss 5f
cw_word9 word9 vss 5f
cw_word8 word8 vss 5f
cw_word7 word7 vss 5f
cw_word6 word6 vss 5f
cw_word5 word5 vss 5f
cw_word4 word4 vss 5f
cw_word3 word3 vss 5f
cw_word2 word2 vss 5f
cw_word1 word1 vss 5f
cw_word0 word0 vss 5f

* drive the replica as the characterizer does
* One rising edge is read at both taps. A kit flop moves the tap from 0 to 32 once the AND gate
* has passed the tap 0 edge, so the move follows the replica's own timing at every corner.
vpulse_source pulse_source 0 pulse(0 {vdd} 0.2n 100p 100p 8n 16n)
xpulse_mux dither_low pulse_source dither_high vss vss vdd vdd line_in sky130_fd_sc_hd__mux2_1
cw_line_in line_in vss 3f $ mux to the replica input, 20 um of met1
xreplica vdd vss line_in tap line_out replica_line
cw_line_out line_out vss 3f $ replica output to the AND gate, 20 um of met1
xalign line_out dither_high vss vss vdd vdd aligned sky130_fd_sc_hd__and2_1
vclear_source clear_source 0 pwl(0 0 0.1n 0 0.15n {vdd})
xclear_buffer clear_source vss vss vdd vdd clear_n sky130_fd_sc_hd__buf_1
xtap_flop aligned dither_high clear_n vss vss vdd vdd tap sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
tran 10p 4.5n

* find mid-rail
meas tran supply find v(vdd) at=1n
let half = supply / 2

* time the TDC line and the replica taps
meas tran tdc_in when v(xtdc.n0)=$&half rise=1
meas tran tdc_end when v(xtdc.n32)=$&half rise=1
meas tran line_start when v(line_in)=$&half rise=1
meas tran tap0 when v(line_out)=$&half rise=1
meas tran tap_moved when v(tap)=$&half rise=1
meas tran tap32 when v(line_out)=$&half rise=2
meas tran replica_end when v(xreplica.n32)=$&half rise=1

* check the order of events
* the tap must move after tap 0 is read and before the edge reaches tap 32
if tap_moved < tap0
  echo "error: the tap moved before tap 0 was read"
  quit 1
end
if tap_moved > replica_end - 100p | tap32 < tap_moved
  echo "error: the tap moved after the edge reached tap 32"
  quit 1
end

* report the stage delays
let tdc_step_ps = (tdc_end - tdc_in) / 32 * 1e12
let replica_step_ps = (tap32 - tap0) / 32 * 1e12
let stage_delay_mismatch_pct = abs(replica_step_ps - tdc_step_ps) / tdc_step_ps * 100
let replica_tap0_ps = (tap0 - line_start) * 1e12
let replica_tap32_ps = (tap32 - line_start) * 1e12
print tdc_step_ps replica_step_ps stage_delay_mismatch_pct replica_tap0_ps replica_tap32_ps
* log the simulation time of the whole bench
rusage time
.endc

.end
