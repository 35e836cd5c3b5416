* tdc: signed flash TDC
.subckt tdc vdd vss ref div dither1 dither0 tdc_word31 tdc_word30 tdc_word29 tdc_word28 tdc_word27 tdc_word26 tdc_word25 tdc_word24 tdc_word23 tdc_word22 tdc_word21 tdc_word20 tdc_word19 tdc_word18 tdc_word17 tdc_word16 tdc_word15 tdc_word14 tdc_word13 tdc_word12 tdc_word11 tdc_word10 tdc_word9 tdc_word8 tdc_word7 tdc_word6 tdc_word5 tdc_word4 tdc_word3 tdc_word2 tdc_word1 tdc_word0

* buffer the inputs
* the same first stage on both inputs
* 0.42/1.0 um presents a kit inverter's input, about 2 fF
xrefin_n refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefin_p refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefdrv vdd vss refb c0 tdc_stage
xdivin_n divb div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdivin_p divb div vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* delay the divided edge as the clock drivers delay the reference
* four stages loaded as the centring line make up for the two clock drivers, so zero skew reads mid-code
xdd1 vdd vss divb dd1 tdc_stage
xdd2 vdd vss dd1 dd2 tdc_stage
xdd3 vdd vss dd2 dd3 tdc_stage
xdd4 vdd vss dd3 dd4 tdc_stage
xddl1_n ddl1 dd1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xddl1_p ddl1 dd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddl2_n ddl2 dd2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xddl2_p ddl2 dd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddl3_n ddl3 dd3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xddl3_p ddl3 dd3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddl4_n ddl4 dd4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xddl4_p ddl4 dd4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_dd1 dd1 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_dd2 dd2 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_dd3 dd3 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_dd4 dd4 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
xdivdrv vdd vss dd4 n0 tdc_stage

* centre the reference edge
* each node carries the gate load of a flop's two input inverters (0.84/2.0 um), so the 16 stages track 16 TDC steps
xc1 vdd vss c0 c1 tdc_stage
xc2 vdd vss c1 c2 tdc_stage
xc3 vdd vss c2 c3 tdc_stage
xc4 vdd vss c3 c4 tdc_stage
xc5 vdd vss c4 c5 tdc_stage
xc6 vdd vss c5 c6 tdc_stage
xc7 vdd vss c6 c7 tdc_stage
xc8 vdd vss c7 c8 tdc_stage
xc9 vdd vss c8 c9 tdc_stage
xc10 vdd vss c9 c10 tdc_stage
xc11 vdd vss c10 c11 tdc_stage
xc12 vdd vss c11 c12 tdc_stage
xc13 vdd vss c12 c13 tdc_stage
xc14 vdd vss c13 c14 tdc_stage
xc15 vdd vss c14 c15 tdc_stage
xc16 vdd vss c15 c16 tdc_stage
xcl1_n cl1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl1_p cl1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl2_n cl2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl2_p cl2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl3_n cl3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl3_p cl3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl4_n cl4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl4_p cl4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl5_n cl5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl5_p cl5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl6_n cl6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl6_p cl6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl7_n cl7 c7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl7_p cl7 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl8_n cl8 c8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl8_p cl8 c8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl9_n cl9 c9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl9_p cl9 c9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl10_n cl10 c10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl10_p cl10 c10 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl11_n cl11 c11 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl11_p cl11 c11 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl12_n cl12 c12 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl12_p cl12 c12 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl13_n cl13 c13 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl13_p cl13 c13 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl14_n cl14 c14 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl14_p cl14 c14 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl15_n cl15 c15 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl15_p cl15 c15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_c1 c1 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_c2 c2 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_c3 c3 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_c4 c4 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_c5 c5 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_c6 c6 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_c7 c7 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_c8 c8 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_c9 c9 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_c10 c10 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_c11 c11 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_c12 c12 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_c13 c13 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_c14 c14 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_c15 c15 vss 1.5f $ stage pitch plus the flop input, 11 um of met1
cw_c16 c16 vss 1.5f $ stage pitch plus the flop input, 11 um of met1

* dither the sampling edge
* One unit for dither0 and two for dither1, on falling nodes where the nfet switch passes fully.
* The 1.1 x 1.0 um gate sets a quarter step. The 2.0 um switch keeps it coupled at the slow corner,
* so the shift follows the stage delay over the corners.
xds0 c5 dither0 du0 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc0 vss du0 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=1.0 ad=0.319 as=0.319 pd=2.78 ps=2.78
xds1a c7 dither1 du1a vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1a vss du1a vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=1.0 ad=0.319 as=0.319 pd=2.78 ps=2.78
xds1b c9 dither1 du1b vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1b vss du1b vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=1.0 ad=0.319 as=0.319 pd=2.78 ps=2.78

* distribute the sampling clock
* the second driver is sized for 32 flop clocks and the spine, about 240 fF
xck1_n ckb c16 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck1_p ckb c16 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xck2_n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck2_p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
cw_ck ck vss 20f $ spine along 32 flops, 160 um of met2, and their branches

* load the line input as the replica's tap mux does
* the gate load of a flop's input inverters, and a select gate of 0.65 um devices tied on
xn0load_n n0load n0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn0load_p n0load n0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxn0_na muxn0 n0 muxn0_s vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmuxn0_nb muxn0_s vdd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmuxn0_pa muxn0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmuxn0_pb muxn0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmuxn32_na muxn32 n32 muxn32_s vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmuxn32_nb muxn32_s vdd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmuxn32_pa muxn32 n32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmuxn32_pb muxn32 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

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
* odd stages invert the divided edge, so their bits take qb
xff0 vdd vss ck n1 ffq0 tdc_word0 sense_ff
xff1 vdd vss ck n2 tdc_word1 ffqb1 sense_ff
xff2 vdd vss ck n3 ffq2 tdc_word2 sense_ff
xff3 vdd vss ck n4 tdc_word3 ffqb3 sense_ff
xff4 vdd vss ck n5 ffq4 tdc_word4 sense_ff
xff5 vdd vss ck n6 tdc_word5 ffqb5 sense_ff
xff6 vdd vss ck n7 ffq6 tdc_word6 sense_ff
xff7 vdd vss ck n8 tdc_word7 ffqb7 sense_ff
xff8 vdd vss ck n9 ffq8 tdc_word8 sense_ff
xff9 vdd vss ck n10 tdc_word9 ffqb9 sense_ff
xff10 vdd vss ck n11 ffq10 tdc_word10 sense_ff
xff11 vdd vss ck n12 tdc_word11 ffqb11 sense_ff
xff12 vdd vss ck n13 ffq12 tdc_word12 sense_ff
xff13 vdd vss ck n14 tdc_word13 ffqb13 sense_ff
xff14 vdd vss ck n15 ffq14 tdc_word14 sense_ff
xff15 vdd vss ck n16 tdc_word15 ffqb15 sense_ff
xff16 vdd vss ck n17 ffq16 tdc_word16 sense_ff
xff17 vdd vss ck n18 tdc_word17 ffqb17 sense_ff
xff18 vdd vss ck n19 ffq18 tdc_word18 sense_ff
xff19 vdd vss ck n20 tdc_word19 ffqb19 sense_ff
xff20 vdd vss ck n21 ffq20 tdc_word20 sense_ff
xff21 vdd vss ck n22 tdc_word21 ffqb21 sense_ff
xff22 vdd vss ck n23 ffq22 tdc_word22 sense_ff
xff23 vdd vss ck n24 tdc_word23 ffqb23 sense_ff
xff24 vdd vss ck n25 ffq24 tdc_word24 sense_ff
xff25 vdd vss ck n26 tdc_word25 ffqb25 sense_ff
xff26 vdd vss ck n27 ffq26 tdc_word26 sense_ff
xff27 vdd vss ck n28 tdc_word27 ffqb27 sense_ff
xff28 vdd vss ck n29 ffq28 tdc_word28 sense_ff
xff29 vdd vss ck n30 tdc_word29 ffqb29 sense_ff
xff30 vdd vss ck n31 ffq30 tdc_word30 sense_ff
xff31 vdd vss ck n32 tdc_word31 ffqb31 sense_ff
.ends tdc
