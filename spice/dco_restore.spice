* Ring restore
.subckt dco_restore vdd vss in out

* Sense the ring node
* xmp_sense, xmn_sense: small, so two restores add about 5 fF to the ring node, and
* ratioed so the trip point sits where the ring crosses half its period
xmp_sense mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmn_sense mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive the next block
xmp_drive out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_drive out mid vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends dco_restore
