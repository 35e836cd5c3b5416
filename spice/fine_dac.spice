* Fine DAC
.subckt fine_dac vdd vss ibias fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 fine_i

* Decode the four MSBs to 15 segment enables, active low
xu0 fine9 fine8 vss vss vdd vdd u0 sky130_fd_sc_hd__or2_1
xu2 fine9 fine8 vss vss vdd vdd u2 sky130_fd_sc_hd__and2_1
xv0 fine7 fine6 vss vss vdd vdd v0 sky130_fd_sc_hd__or2_1
xv2 fine7 fine6 vss vss vdd vdd v2 sky130_fd_sc_hd__and2_1
xen0 u0 v0 vss vss vdd vdd en0 sky130_fd_sc_hd__nor2_1
xen4 u0 v0 fine9 vss vss vdd vdd en4 sky130_fd_sc_hd__a21oi_1
xen8 fine9 v0 u2 vss vss vdd vdd en8 sky130_fd_sc_hd__a21oi_1
xen12 u2 v0 vss vss vdd vdd en12 sky130_fd_sc_hd__nand2_1
xen1 u0 fine7 vss vss vdd vdd en1 sky130_fd_sc_hd__nor2_1
xen5 u0 fine7 fine9 vss vss vdd vdd en5 sky130_fd_sc_hd__a21oi_1
xen9 fine9 fine7 u2 vss vss vdd vdd en9 sky130_fd_sc_hd__a21oi_1
xen13 u2 fine7 vss vss vdd vdd en13 sky130_fd_sc_hd__nand2_1
xen2 u0 v2 vss vss vdd vdd en2 sky130_fd_sc_hd__nor2_1
xen6 u0 v2 fine9 vss vss vdd vdd en6 sky130_fd_sc_hd__a21oi_1
xen10 fine9 v2 u2 vss vss vdd vdd en10 sky130_fd_sc_hd__a21oi_1
xen14 u2 v2 vss vss vdd vdd en14 sky130_fd_sc_hd__nand2_1
xen3 u0 vss vss vdd vdd en3 sky130_fd_sc_hd__inv_1
xen7 fine9 vss vss vdd vdd en7 sky130_fd_sc_hd__inv_1
xen11 u2 vss vss vdd vdd en11 sky130_fd_sc_hd__inv_1

* Enables for the binary LSBs, active low
xenl0 fine0 vss vss vdd vdd enl0 sky130_fd_sc_hd__inv_1
xenl1 fine1 vss vss vdd vdd enl1 sky130_fd_sc_hd__inv_1
xenl2 fine2 vss vss vdd vdd enl2 sky130_fd_sc_hd__inv_1
xenl3 fine3 vss vss vdd vdd enl3 sky130_fd_sc_hd__inv_1
xenl4 fine4 vss vss vdd vdd enl4 sky130_fd_sc_hd__inv_1
xenl5 fine5 vss vss vdd vdd enl5 sky130_fd_sc_hd__inv_1

* Segment bias, a quarter unit a cell
xmp_sref nseg ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_sdio nseg nseg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_smir vseg nseg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_sdio vseg vseg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Segments, 2.5 uA (64 LSB) each, switched into fine_i
xmp_seg0 sseg0 vseg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_segsw0 fine_i en0 sseg0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_seg1 sseg1 vseg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_segsw1 fine_i en1 sseg1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_seg2 sseg2 vseg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_segsw2 fine_i en2 sseg2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_seg3 sseg3 vseg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_segsw3 fine_i en3 sseg3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_seg4 sseg4 vseg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_segsw4 fine_i en4 sseg4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_seg5 sseg5 vseg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_segsw5 fine_i en5 sseg5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_seg6 sseg6 vseg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_segsw6 fine_i en6 sseg6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_seg7 sseg7 vseg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_segsw7 fine_i en7 sseg7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_seg8 sseg8 vseg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_segsw8 fine_i en8 sseg8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_seg9 sseg9 vseg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_segsw9 fine_i en9 sseg9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_seg10 sseg10 vseg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_segsw10 fine_i en10 sseg10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_seg11 sseg11 vseg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_segsw11 fine_i en11 sseg11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_seg12 sseg12 vseg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_segsw12 fine_i en12 sseg12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_seg13 sseg13 vseg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_segsw13 fine_i en13 sseg13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_seg14 sseg14 vseg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_segsw14 fine_i en14 sseg14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LSB bias, one segment folded onto a diode of 65 cells
* The diode holds one cell more than the 64 LSB of a segment, so the LSBs at full scale stay under one segment with mirror error.
xmp_lref nlsb vseg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_ldio nlsb nlsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_lmir vlsb nlsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ldio vlsb vlsb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=65 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Binary LSBs, 39 nA a cell
xmp_lsb0 slsb0 vlsb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_lsbsw0 fine_i enl0 slsb0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_lsb1 slsb1 vlsb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_lsbsw1 fine_i enl1 slsb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_lsb2 slsb2 vlsb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_lsbsw2 fine_i enl2 slsb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_lsb3 slsb3 vlsb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_lsbsw3 fine_i enl3 slsb3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_lsb4 slsb4 vlsb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_lsbsw4 fine_i enl4 slsb4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_lsb5 slsb5 vlsb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_lsbsw5 fine_i enl5 slsb5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends fine_dac
