* replica_line: replica of the TDC line with a tap mux
.subckt replica_line vdd vss in tap out

* delay both taps by about 1.1 ns
* Channels of 0.5 um give most of the delay in four stages. The stages after them copy the kit
* clock buffer and the input path ahead of the TDC line, so the line starts with the same edge.
xfd1_n f1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfd1_p f1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfd2_n f2 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfd2_p f2 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfd3_n f3 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfd3_p f3 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfd4_n f4 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfd4_p f4 f3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfd5_n f5 f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfd5_p f5 f4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfd6_n f6 f5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfd6_p f6 f5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfd7_n f7 f6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfd7_p f7 f6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfdd1 vdd vss f7 fdd1 tdc_stage
xfdd2 vdd vss fdd1 fdd2 tdc_stage
xfdd3 vdd vss fdd2 fdd3 tdc_stage
xfdd4 vdd vss fdd3 fdd4 tdc_stage
xfddl1_n fddl1 fdd1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfddl1_p fddl1 fdd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfddl2_n fddl2 fdd2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfddl2_p fddl2 fdd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfddl3_n fddl3 fdd3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfddl3_p fddl3 fdd3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfddl4_n fddl4 fdd4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfddl4_p fddl4 fdd4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_fdd1 fdd1 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_fdd2 fdd2 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_fdd3 fdd3 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_fdd4 fdd4 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
xfd8 vdd vss fdd4 n0 tdc_stage

* load the line input as the TDC's own is loaded
xn0load_n n0load n0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn0load_p n0load n0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock the flops when the edge is mid-line
* A pair with 1.05 um channels stands in for the TDC's 16-stage centring line, so the flops fire
* with the edge mid-line, as in the TDC at zero phase error.
xcd1_n cd1 f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.05 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd1_p cd1 f4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=1.05 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd2_n cd2 cd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.05 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd2_p cd2 cd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=1.05 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd3_n cd3 cd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd3_p cd3 cd2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd4 vdd vss cd3 c16 tdc_stage
cw_c16 c16 vss 1.5f $ stage pitch plus the flop input, 11 um of met1

* distribute the sampling clock
* the second driver is sized for 32 flop clocks and the spine, about 240 fF
xck1_n ckb c16 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck1_p ckb c16 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xck2_n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck2_p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
cw_ck ck vss 20f $ spine along 32 flops, 160 um of met2, and their branches

* delay line
* stages 33 and 34 load the last tap as the others are loaded
xs1 vdd vss n0 n1 tdc_stage
xs2 vdd vss n1 n2 tdc_stage
xs3 vdd vss n2 n3 tdc_stage
xs4 vdd vss n3 n4 tdc_stage
xs5 vdd vss n4 n5 tdc_stage
xs6 vdd vss n5 n6 tdc_stage
xs7 vdd vss n6 n7 tdc_stage
xs8 vdd vss n7 n8 tdc_stage
xs9 vdd vss n8 n9 tdc_stage
xs10 vdd vss n9 n10 tdc_stage
xs11 vdd vss n10 n11 tdc_stage
xs12 vdd vss n11 n12 tdc_stage
xs13 vdd vss n12 n13 tdc_stage
xs14 vdd vss n13 n14 tdc_stage
xs15 vdd vss n14 n15 tdc_stage
xs16 vdd vss n15 n16 tdc_stage
xs17 vdd vss n16 n17 tdc_stage
xs18 vdd vss n17 n18 tdc_stage
xs19 vdd vss n18 n19 tdc_stage
xs20 vdd vss n19 n20 tdc_stage
xs21 vdd vss n20 n21 tdc_stage
xs22 vdd vss n21 n22 tdc_stage
xs23 vdd vss n22 n23 tdc_stage
xs24 vdd vss n23 n24 tdc_stage
xs25 vdd vss n24 n25 tdc_stage
xs26 vdd vss n25 n26 tdc_stage
xs27 vdd vss n26 n27 tdc_stage
xs28 vdd vss n27 n28 tdc_stage
xs29 vdd vss n28 n29 tdc_stage
xs30 vdd vss n29 n30 tdc_stage
xs31 vdd vss n30 n31 tdc_stage
xs32 vdd vss n31 n32 tdc_stage
xs33 vdd vss n32 n33 tdc_stage
xs34 vdd vss n33 n34 tdc_stage
cw_n0 n0 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n1 n1 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n2 n2 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n3 n3 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n4 n4 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n5 n5 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n6 n6 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n7 n7 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n8 n8 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n9 n9 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n10 n10 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n11 n11 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n12 n12 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n13 n13 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n14 n14 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n15 n15 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n16 n16 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n17 n17 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n18 n18 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n19 n19 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n20 n20 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n21 n21 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n22 n22 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n23 n23 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n24 n24 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n25 n25 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n26 n26 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n27 n27 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n28 n28 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n29 n29 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n30 n30 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n31 n31 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n32 n32 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_n33 n33 vss 1.5f $ stage pitch plus the flop input, 11 um of met1

* sample every tap
xff1 vdd vss ck n1 ffq1 ffqb1 sense_ff
xff2 vdd vss ck n2 ffq2 ffqb2 sense_ff
xff3 vdd vss ck n3 ffq3 ffqb3 sense_ff
xff4 vdd vss ck n4 ffq4 ffqb4 sense_ff
xff5 vdd vss ck n5 ffq5 ffqb5 sense_ff
xff6 vdd vss ck n6 ffq6 ffqb6 sense_ff
xff7 vdd vss ck n7 ffq7 ffqb7 sense_ff
xff8 vdd vss ck n8 ffq8 ffqb8 sense_ff
xff9 vdd vss ck n9 ffq9 ffqb9 sense_ff
xff10 vdd vss ck n10 ffq10 ffqb10 sense_ff
xff11 vdd vss ck n11 ffq11 ffqb11 sense_ff
xff12 vdd vss ck n12 ffq12 ffqb12 sense_ff
xff13 vdd vss ck n13 ffq13 ffqb13 sense_ff
xff14 vdd vss ck n14 ffq14 ffqb14 sense_ff
xff15 vdd vss ck n15 ffq15 ffqb15 sense_ff
xff16 vdd vss ck n16 ffq16 ffqb16 sense_ff
xff17 vdd vss ck n17 ffq17 ffqb17 sense_ff
xff18 vdd vss ck n18 ffq18 ffqb18 sense_ff
xff19 vdd vss ck n19 ffq19 ffqb19 sense_ff
xff20 vdd vss ck n20 ffq20 ffqb20 sense_ff
xff21 vdd vss ck n21 ffq21 ffqb21 sense_ff
xff22 vdd vss ck n22 ffq22 ffqb22 sense_ff
xff23 vdd vss ck n23 ffq23 ffqb23 sense_ff
xff24 vdd vss ck n24 ffq24 ffqb24 sense_ff
xff25 vdd vss ck n25 ffq25 ffqb25 sense_ff
xff26 vdd vss ck n26 ffq26 ffqb26 sense_ff
xff27 vdd vss ck n27 ffq27 ffqb27 sense_ff
xff28 vdd vss ck n28 ffq28 ffqb28 sense_ff
xff29 vdd vss ck n29 ffq29 ffqb29 sense_ff
xff30 vdd vss ck n30 ffq30 ffqb30 sense_ff
xff31 vdd vss ck n31 ffq31 ffqb31 sense_ff
xff32 vdd vss ck n32 ffq32 ffqb32 sense_ff

* select tap 0 or tap 32
* the tap's own inverter drives the tap 0 select, and 0.65 um gates load each tap like a stage input
xtapi_n tapb tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtapi_p tapb tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmuxn0_na muxn0 n0 muxn0_s vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmuxn0_nb muxn0_s tapb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmuxn0_pa muxn0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmuxn0_pb muxn0 tapb vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmuxn32_na muxn32 n32 muxn32_s vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmuxn32_nb muxn32_s tap vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmuxn32_pa muxn32 n32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmuxn32_pb muxn32 tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
cw_mux0 muxn0 vss 2f $ tap 0 select gate to the output gate, 15 um of met1
cw_mux32 muxn32 vss 2f $ tap 32 select gate to the output gate, 15 um of met1

* combine the taps
* two half gates with the stack order swapped give both taps the same delay through the output gate
* 0.84 um pull-ups and 0.65 um stacks, for the AND gate and 3 fF of wire
xout_pa out muxn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_pb out muxn32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_na1 out muxn0 outs1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xout_nb1 outs1 muxn32 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xout_na2 out muxn32 outs2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xout_nb2 outs2 muxn0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends replica_line
