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

* start every sense flop with q low
* The flops' own nodesets hold only while the direct method runs. At ff_cold it does not converge, and
* the stepping that follows would leave latches at their metastable point, so q is held through the
* whole operating point. Odd TDC flops give q to the word.
.ic v(xtdc.ffq0)=0 v(word1)=0 v(xtdc.ffq2)=0 v(word3)=0 v(xtdc.ffq4)=0 v(word5)=0 v(xtdc.ffq6)=0 v(word7)=0
+ v(xtdc.ffq8)=0 v(word9)=0 v(xtdc.ffq10)=0 v(word11)=0 v(xtdc.ffq12)=0 v(word13)=0 v(xtdc.ffq14)=0 v(word15)=0
+ v(xtdc.ffq16)=0 v(word17)=0 v(xtdc.ffq18)=0 v(word19)=0 v(xtdc.ffq20)=0 v(word21)=0 v(xtdc.ffq22)=0 v(word23)=0
+ v(xtdc.ffq24)=0 v(word25)=0 v(xtdc.ffq26)=0 v(word27)=0 v(xtdc.ffq28)=0 v(word29)=0 v(xtdc.ffq30)=0 v(word31)=0
+ v(xreplica.ffq1)=0 v(xreplica.ffq2)=0 v(xreplica.ffq3)=0 v(xreplica.ffq4)=0 v(xreplica.ffq5)=0 v(xreplica.ffq6)=0 v(xreplica.ffq7)=0 v(xreplica.ffq8)=0
+ v(xreplica.ffq9)=0 v(xreplica.ffq10)=0 v(xreplica.ffq11)=0 v(xreplica.ffq12)=0 v(xreplica.ffq13)=0 v(xreplica.ffq14)=0 v(xreplica.ffq15)=0 v(xreplica.ffq16)=0
+ v(xreplica.ffq17)=0 v(xreplica.ffq18)=0 v(xreplica.ffq19)=0 v(xreplica.ffq20)=0 v(xreplica.ffq21)=0 v(xreplica.ffq22)=0 v(xreplica.ffq23)=0 v(xreplica.ffq24)=0
+ v(xreplica.ffq25)=0 v(xreplica.ffq26)=0 v(xreplica.ffq27)=0 v(xreplica.ffq28)=0 v(xreplica.ffq29)=0 v(xreplica.ffq30)=0 v(xreplica.ffq31)=0 v(xreplica.ffq32)=0

* solve with KLU, and step the sources if the direct method fails
* The direct method takes 90 to 180 iterations at tt. Source stepping reaches ff_cold in fewer
* iterations than gmin stepping.
.option klu itl1=300 gminsteps=0

* end the transient once tap 32 has been read
* With autostop, ngspice ends a transient once every .meas line is met. This one repeats the control
* section's reading of tap 32, the last event measured, so the time points up to it are those of the
* whole 4.5 ns.
.option autostop
.meas tran tap32_read when v(line_out)={vdd/2} rise=2

.control
set num_threads=1
tran 10p 4.5n

* find mid-rail
meas tran supply find v(vdd) at=1n
let half = supply / 2

* check that every sense flop started from a stable state
foreach bit 0 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30
  if abs(v(xtdc.ffq$bit)[0] - v(word$bit)[0]) < half
    echo "error: TDC flop $bit started at its metastable point"
    quit 1
  end
end
foreach bit 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31
  if abs(v(word$bit)[0] - v(xtdc.ffqb$bit)[0]) < half
    echo "error: TDC flop $bit started at its metastable point"
    quit 1
  end
end
foreach bit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  if abs(v(xreplica.ffq$bit)[0] - v(xreplica.ffqb$bit)[0]) < half
    echo "error: replica flop $bit started at its metastable point"
    quit 1
  end
end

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
* log the simulation time and the solver's work
rusage time
rusage totiter traniter tranpoints

* end here, since with a .meas line in the deck ngspice would run the transient again
quit
.endc

.end
