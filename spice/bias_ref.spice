* Bias reference
.subckt bias_ref vdd vss ibias_n ibias_p

* PTAT core, beta multiplier
* xmn_pdio: unit device, K=4 against xmn_pdeg
xmn_pdio npt npt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_pdeg ppt npt nrp vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_pdio ppt ppt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_pmir npt ppt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* xrp: 61 um, about 14 kOhm, sets the PTAT share that gives the output its rise of about 9% from -40 to 125 C
xrp nrp vss vss sky130_fd_pr__res_high_po_1p41 l=61

* CTAT core, gate-source voltage over a resistor
* xmn_cgs: wide, weakly inverted, so its gate-source voltage falls with temperature
xmn_cgs ycg xcg vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_cfol pct ycg xcg vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* xmp_cdio, xmp_cmir, xmp_csum: low threshold, so the follower keeps its drain-source voltage at ss and -40 C
xmp_cdio pct pct vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_cmir ycg pct vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* xrc: 115 um, about 107 kOhm, brings the sum to 10 uA a unit at tt and 25 C
xrc xcg vss vss sky130_fd_pr__res_high_po_0p35 l=115

* Sum into the output diodes
* A unit mirror (nfet W=4 L=2 sinking, pfet W=8 L=2 sourcing) carries 10.3 uA and 10.0 uA at tt and 25 C,
* 9.3 uA and 9.1 uA at ss_hot, 11.7 uA and 11.3 uA at ff_cold, and rises about 8% from -40 C to 125 C at every corner.
xmp_psum ibias_n ppt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_csum ibias_n pct vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_out ibias_n ibias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_pout ibias_p ibias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_out ibias_p ibias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Start-up, one for each core
* xmp_ppull, xmp_cpull: weak pull-ups, about 1 uA, so the sense nodes fall once the cores run
xmp_ppull pst vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_psense pst npt vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_pkick ppt pst vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_cpull cst vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_csense cst xcg vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* xmn_ckick: lifts ycg so the follower conducts, since pulling pct down would starve it
xmn_ckick vdd cst ycg vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_ref
