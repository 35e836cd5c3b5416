* charge_pump: current-steering pump
.subckt charge_pump vdd vss ibias up_p up_n dn_p dn_n out

* reference branch
* mn_ref: unit mirror device, copies 10 uA from the bias line
xmn_ref pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mp_diode: two units, so the five-unit source gives 2.5 x 10 uA
xmp_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mp_copy: two units, hands the same 10 uA to the sink side
xmp_copy ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mn_diode: two units against the five-unit sink
xmn_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* charge and discharge sources
* mp_source: five units, 25 uA
xmp_source psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mn_sink: five units, 25 uA
xmn_sink nsnk ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering switches
* The idle current is dumped to the opposite rail: psrc then sits one VSG above vss and nsnk
* one VGS below vdd, both within a few hundred mV of the output, so little charge is shared.
* mp_out, mp_dump: short switches, 0.1 V drop at 25 uA
xmp_out out up_p psrc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_dump vss up_n psrc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mn_out, mn_dump: half the PMOS width for equal on-resistance
xmn_out out dn_n nsnk vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_dump vdd dn_p nsnk vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_psrc psrc vss 3f $ source drain to the two switches, 20 um of met1
cw_nsnk nsnk vss 3f $ sink drain to the two switches, 20 um of met1
.ends charge_pump
