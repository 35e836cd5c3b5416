* DCO core
.subckt dco_core vdd vss ibias band4 band3 band2 band1 band0 fine_i out

* Starving reference
* xmp_fixed: five bias units, 50 uA, against 0 to 40 uA from the fine DAC
xmp_fixed fine_i ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* xmn_ref: one finger of the footers, which copy it 26 times
xmn_ref fine_i fine_i vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn_pref vp fine_i vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
* xmp_pref: one finger of the headers
xmp_pref vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Stage 1
* starving devices at 2x minimum length and wide, so they stay saturated and the frequency follows the current
xmp_head1 h1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 m=26 ad=1.45 as=1.45 pd=10.58 ps=10.58
* inverters strong against the starving current, for a straight tuning curve, and low threshold, so the
* frequency drifts alike over temperature at every corner (the PMOS is at the low-threshold minimum length)
xmp_inv1 n1 out h1 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmn_inv1 n1 out f1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmn_foot1 f1 fine_i vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 m=26 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Stage 2
xmp_head2 h2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 m=26 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_inv2 n2 n1 h2 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmn_inv2 n2 n1 f2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmn_foot2 f2 fine_i vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 m=26 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Stage 3
xmp_head3 h3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 m=26 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_inv3 out n2 h3 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmn_inv3 out n2 f3 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmn_foot3 f3 fine_i vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 m=26 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Capacitor bank, binary, 2 um x 2 um MIM units (about 9 fF), switches 1 um a unit
xc1_b0 n1 s1_b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xmsw1_b0 s1_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1_b1 n1 s1_b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xmsw1_b1 s1_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1_b2 n1 s1_b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xmsw1_b2 s1_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1_b3 n1 s1_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xmsw1_b3 s1_b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1_b4 n1 s1_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xmsw1_b4 s1_b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

xc2_b0 n2 s2_b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xmsw2_b0 s2_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2_b1 n2 s2_b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xmsw2_b1 s2_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2_b2 n2 s2_b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xmsw2_b2 s2_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2_b3 n2 s2_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xmsw2_b3 s2_b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2_b4 n2 s2_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xmsw2_b4 s2_b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

xc3_b0 out s3_b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xmsw3_b0 s3_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3_b1 out s3_b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xmsw3_b1 s3_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3_b2 out s3_b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xmsw3_b2 s3_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3_b3 out s3_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xmsw3_b3 s3_b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3_b4 out s3_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xmsw3_b4 s3_b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimates
* cw_n1, cw_n2, cw_out: 60 um of met2 from the inverters to the bank at 0.15 fF/um, and the restore taps
cw_n1 n1 vss 12f
cw_n2 n2 vss 12f
cw_out out vss 12f
* cw_s*: met3 bottom plates to substrate, about 0.5 fF a unit
cw_s1_b0 s1_b0 vss 0.5f
cw_s1_b1 s1_b1 vss 1f
cw_s1_b2 s1_b2 vss 2f
cw_s1_b3 s1_b3 vss 4f
cw_s1_b4 s1_b4 vss 8f
cw_s2_b0 s2_b0 vss 0.5f
cw_s2_b1 s2_b1 vss 1f
cw_s2_b2 s2_b2 vss 2f
cw_s2_b3 s2_b3 vss 4f
cw_s2_b4 s2_b4 vss 8f
cw_s3_b0 s3_b0 vss 0.5f
cw_s3_b1 s3_b1 vss 1f
cw_s3_b2 s3_b2 vss 2f
cw_s3_b3 s3_b3 vss 4f
cw_s3_b4 s3_b4 vss 8f

.ends dco_core
