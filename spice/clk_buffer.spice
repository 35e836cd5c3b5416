* Clock buffer
.subckt clk_buffer vdd vss in clk_out

* Taper by about 3 a stage into the serializer clock root
xmp_1 a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_1 a1 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn_2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp_3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn_3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp_4 clk_out a3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn_4 clk_out a3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Wire estimates
* cw_a*: 10 um to 30 um of met1 between stages at 0.15 fF/um
cw_a1 a1 vss 2f
cw_a2 a2 vss 3f
cw_a3 a3 vss 5f

.ends clk_buffer
