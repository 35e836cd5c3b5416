* Fine DAC
.subckt fine_dac vdd vss ibias fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 fine_i

* Decode the four MSBs to 15 segment enables, active low
* Every path, segment or LSB, runs through two cells and then the complement inverter, so all
* switches of a carry turn within a few tens of ps of each other.
xh1 fine9 fine8 vss vss vdd vdd h1 sky130_fd_sc_hd__or2_1
xh2 fine9 vss vss vdd vdd h2 sky130_fd_sc_hd__buf_1
xh3 fine9 fine8 vss vss vdd vdd h3 sky130_fd_sc_hd__and2_1
xl1 fine7 fine6 vss vss vdd vdd l1 sky130_fd_sc_hd__or2_1
xl2 fine7 vss vss vdd vdd l2 sky130_fd_sc_hd__buf_1
xl3 fine7 fine6 vss vss vdd vdd l3 sky130_fd_sc_hd__and2_1
xsn1 h1 l1 vss vss vdd vdd sn1 sky130_fd_sc_hd__nor2_1
xsn2 h1 l2 vss vss vdd vdd sn2 sky130_fd_sc_hd__nor2_1
xsn3 h1 l3 vss vss vdd vdd sn3 sky130_fd_sc_hd__nor2_1
xsn4 h1 vss vss vdd vdd sn4 sky130_fd_sc_hd__inv_1
xsn5 h1 l1 h2 vss vss vdd vdd sn5 sky130_fd_sc_hd__a21oi_1
xsn6 h1 l2 h2 vss vss vdd vdd sn6 sky130_fd_sc_hd__a21oi_1
xsn7 h1 l3 h2 vss vss vdd vdd sn7 sky130_fd_sc_hd__a21oi_1
xsn8 h2 vss vss vdd vdd sn8 sky130_fd_sc_hd__inv_1
xsn9 h2 l1 h3 vss vss vdd vdd sn9 sky130_fd_sc_hd__a21oi_1
xsn10 h2 l2 h3 vss vss vdd vdd sn10 sky130_fd_sc_hd__a21oi_1
xsn11 h2 l3 h3 vss vss vdd vdd sn11 sky130_fd_sc_hd__a21oi_1
xsn12 h3 vss vss vdd vdd sn12 sky130_fd_sc_hd__inv_1
xsn13 h3 l1 vss vss vdd vdd sn13 sky130_fd_sc_hd__nand2_1
xsn14 h3 l2 vss vss vdd vdd sn14 sky130_fd_sc_hd__nand2_1
xsn15 h3 l3 vss vss vdd vdd sn15 sky130_fd_sc_hd__nand2_1

* Delay the LSB enables through the same depth
xlb0 fine0 vss vss vdd vdd lb0 sky130_fd_sc_hd__buf_1
xln0 lb0 vss vss vdd vdd ln0 sky130_fd_sc_hd__inv_1
xlb1 fine1 vss vss vdd vdd lb1 sky130_fd_sc_hd__buf_1
xln1 lb1 vss vss vdd vdd ln1 sky130_fd_sc_hd__inv_1
xlb2 fine2 vss vss vdd vdd lb2 sky130_fd_sc_hd__buf_1
xln2 lb2 vss vss vdd vdd ln2 sky130_fd_sc_hd__inv_1
xlb3 fine3 vss vss vdd vdd lb3 sky130_fd_sc_hd__buf_1
xln3 lb3 vss vss vdd vdd ln3 sky130_fd_sc_hd__inv_1
xlb4 fine4 vss vss vdd vdd lb4 sky130_fd_sc_hd__buf_1
xln4 lb4 vss vss vdd vdd ln4 sky130_fd_sc_hd__inv_1
xlb5 fine5 vss vss vdd vdd lb5 sky130_fd_sc_hd__buf_1
xln5 lb5 vss vss vdd vdd ln5 sky130_fd_sc_hd__inv_1

* Complements, active high
xep_s1 sn1 vss vss vdd vdd ep_s1 sky130_fd_sc_hd__inv_1
xep_s2 sn2 vss vss vdd vdd ep_s2 sky130_fd_sc_hd__inv_1
xep_s3 sn3 vss vss vdd vdd ep_s3 sky130_fd_sc_hd__inv_1
xep_s4 sn4 vss vss vdd vdd ep_s4 sky130_fd_sc_hd__inv_1
xep_s5 sn5 vss vss vdd vdd ep_s5 sky130_fd_sc_hd__inv_1
xep_s6 sn6 vss vss vdd vdd ep_s6 sky130_fd_sc_hd__inv_1
xep_s7 sn7 vss vss vdd vdd ep_s7 sky130_fd_sc_hd__inv_1
xep_s8 sn8 vss vss vdd vdd ep_s8 sky130_fd_sc_hd__inv_1
xep_s9 sn9 vss vss vdd vdd ep_s9 sky130_fd_sc_hd__inv_1
xep_s10 sn10 vss vss vdd vdd ep_s10 sky130_fd_sc_hd__inv_1
xep_s11 sn11 vss vss vdd vdd ep_s11 sky130_fd_sc_hd__inv_1
xep_s12 sn12 vss vss vdd vdd ep_s12 sky130_fd_sc_hd__inv_1
xep_s13 sn13 vss vss vdd vdd ep_s13 sky130_fd_sc_hd__inv_1
xep_s14 sn14 vss vss vdd vdd ep_s14 sky130_fd_sc_hd__inv_1
xep_s15 sn15 vss vss vdd vdd ep_s15 sky130_fd_sc_hd__inv_1
xep_b0 ln0 vss vss vdd vdd ep_b0 sky130_fd_sc_hd__inv_1
xep_b1 ln1 vss vss vdd vdd ep_b1 sky130_fd_sc_hd__inv_1
xep_b2 ln2 vss vss vdd vdd ep_b2 sky130_fd_sc_hd__inv_1
xep_b3 ln3 vss vss vdd vdd ep_b3 sky130_fd_sc_hd__inv_1
xep_b4 ln4 vss vss vdd vdd ep_b4 sky130_fd_sc_hd__inv_1
xep_b5 ln5 vss vss vdd vdd ep_b5 sky130_fd_sc_hd__inv_1

* Unit bias
* xmp_bias: one bias unit, 10 uA
xmp_bias nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* xmn_bias: 256 units, so a unit carries about 39 nA and the 1023 units of the array about 40 uA, the full scale
* the ring was sized for; long units for matching and for a gate line that ignores the switches
xmn_bias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cw_nbias: the gate line along 1023 units, about 200 um of met1
cw_nbias nbias vss 30f

* Cascode bias
* xmp_casb and xmn_casb: a sixteenth of a bias unit into a long, narrow diode, so ncas sits high enough
* to keep every unit saturated under its cascode while the switches stay saturated above it
xmp_casb ncas ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_casb ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cw_ncas: the cascode gate line, as long as nbias
cw_ncas ncas vss 30f

* Switch driver rail
* The switch gates swing from vss to vh, a threshold under vdd, to keep the conducting switch
* saturated and to halve the charge its gate edge couples into sum.
* xmp_nvh, xmn_nvh: one bias unit into a unit diode
* xmn_vh: eight units, 80 uA, so the rail holds while 21 drivers switch at once
xmp_nvh nvh ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_nvh nvh nvh vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_vh vh nvh vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* xmp_vh: wide low-threshold diode, a low source impedance for the drivers
xmp_vh vh vh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* cw_vh: the rail along 21 driver pairs, about 200 um of met1
cw_vh vh vss 30f

* Sum and dump diodes, output mirror
* Units that are off flow into dump, a copy of the sum diode, so the shared node of each cell stays
* within a few mV of the same level whichever way it is steered.
* xmp_sum, xmp_dump and xmp_out: low-threshold and wide, so sum stays high enough over the cascodes
* at full scale; the mirror is 1:1
xmp_sum sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp_dump dump dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp_out fine_i sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cw_sum and cw_dump: the two summing wires along the array, about 100 um of met2 each
cw_sum sum vss 20f
cw_dump dump vss 20f

* Cell s1, 64 units
* xmn_src and xmn_cas: one unit and its cascode per LSB, so every weight is a count of equal units
xmn_src_s1 d_s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_s1 c_s1 ncas d_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* xmn_on and xmn_off: the same small pair in every cell, for equal delay and charge per edge
xmn_on_s1 sum gon_s1 c_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_s1 dump goff_s1 c_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* xmn_dummy: shorted device on sum driven by the opposite gate, so its overlap charge cancels the
* on switch's edge; the width was trimmed in simulation against the carry from 511 to 512
xmn_dummy_s1 sum goff_s1 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* drivers: weak and long, for slow gate edges that couple little charge; the off switch follows
* the on switch by one inverter, the complement
xmp_don_s1 gon_s1 sn1 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_s1 gon_s1 sn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_s1 goff_s1 ep_s1 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_s1 goff_s1 ep_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cw_gon, cw_goff and cw_c: local wires of about 10 um in the cell
cw_gon_s1 gon_s1 vss 2f
cw_goff_s1 goff_s1 vss 2f
cw_c_s1 c_s1 vss 1f

* Cell s2, 64 units
xmn_src_s2 d_s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_s2 c_s2 ncas d_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_s2 sum gon_s2 c_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_s2 dump goff_s2 c_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_s2 sum goff_s2 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_s2 gon_s2 sn2 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_s2 gon_s2 sn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_s2 goff_s2 ep_s2 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_s2 goff_s2 ep_s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_s2 gon_s2 vss 2f
cw_goff_s2 goff_s2 vss 2f
cw_c_s2 c_s2 vss 1f

* Cell s3, 64 units
xmn_src_s3 d_s3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_s3 c_s3 ncas d_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_s3 sum gon_s3 c_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_s3 dump goff_s3 c_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_s3 sum goff_s3 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_s3 gon_s3 sn3 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_s3 gon_s3 sn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_s3 goff_s3 ep_s3 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_s3 goff_s3 ep_s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_s3 gon_s3 vss 2f
cw_goff_s3 goff_s3 vss 2f
cw_c_s3 c_s3 vss 1f

* Cell s4, 64 units
xmn_src_s4 d_s4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_s4 c_s4 ncas d_s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_s4 sum gon_s4 c_s4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_s4 dump goff_s4 c_s4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_s4 sum goff_s4 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_s4 gon_s4 sn4 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_s4 gon_s4 sn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_s4 goff_s4 ep_s4 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_s4 goff_s4 ep_s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_s4 gon_s4 vss 2f
cw_goff_s4 goff_s4 vss 2f
cw_c_s4 c_s4 vss 1f

* Cell s5, 64 units
xmn_src_s5 d_s5 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_s5 c_s5 ncas d_s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_s5 sum gon_s5 c_s5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_s5 dump goff_s5 c_s5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_s5 sum goff_s5 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_s5 gon_s5 sn5 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_s5 gon_s5 sn5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_s5 goff_s5 ep_s5 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_s5 goff_s5 ep_s5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_s5 gon_s5 vss 2f
cw_goff_s5 goff_s5 vss 2f
cw_c_s5 c_s5 vss 1f

* Cell s6, 64 units
xmn_src_s6 d_s6 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_s6 c_s6 ncas d_s6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_s6 sum gon_s6 c_s6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_s6 dump goff_s6 c_s6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_s6 sum goff_s6 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_s6 gon_s6 sn6 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_s6 gon_s6 sn6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_s6 goff_s6 ep_s6 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_s6 goff_s6 ep_s6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_s6 gon_s6 vss 2f
cw_goff_s6 goff_s6 vss 2f
cw_c_s6 c_s6 vss 1f

* Cell s7, 64 units
xmn_src_s7 d_s7 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_s7 c_s7 ncas d_s7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_s7 sum gon_s7 c_s7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_s7 dump goff_s7 c_s7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_s7 sum goff_s7 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_s7 gon_s7 sn7 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_s7 gon_s7 sn7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_s7 goff_s7 ep_s7 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_s7 goff_s7 ep_s7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_s7 gon_s7 vss 2f
cw_goff_s7 goff_s7 vss 2f
cw_c_s7 c_s7 vss 1f

* Cell s8, 64 units
xmn_src_s8 d_s8 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_s8 c_s8 ncas d_s8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_s8 sum gon_s8 c_s8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_s8 dump goff_s8 c_s8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_s8 sum goff_s8 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_s8 gon_s8 sn8 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_s8 gon_s8 sn8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_s8 goff_s8 ep_s8 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_s8 goff_s8 ep_s8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_s8 gon_s8 vss 2f
cw_goff_s8 goff_s8 vss 2f
cw_c_s8 c_s8 vss 1f

* Cell s9, 64 units
xmn_src_s9 d_s9 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_s9 c_s9 ncas d_s9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_s9 sum gon_s9 c_s9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_s9 dump goff_s9 c_s9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_s9 sum goff_s9 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_s9 gon_s9 sn9 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_s9 gon_s9 sn9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_s9 goff_s9 ep_s9 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_s9 goff_s9 ep_s9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_s9 gon_s9 vss 2f
cw_goff_s9 goff_s9 vss 2f
cw_c_s9 c_s9 vss 1f

* Cell s10, 64 units
xmn_src_s10 d_s10 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_s10 c_s10 ncas d_s10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_s10 sum gon_s10 c_s10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_s10 dump goff_s10 c_s10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_s10 sum goff_s10 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_s10 gon_s10 sn10 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_s10 gon_s10 sn10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_s10 goff_s10 ep_s10 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_s10 goff_s10 ep_s10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_s10 gon_s10 vss 2f
cw_goff_s10 goff_s10 vss 2f
cw_c_s10 c_s10 vss 1f

* Cell s11, 64 units
xmn_src_s11 d_s11 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_s11 c_s11 ncas d_s11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_s11 sum gon_s11 c_s11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_s11 dump goff_s11 c_s11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_s11 sum goff_s11 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_s11 gon_s11 sn11 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_s11 gon_s11 sn11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_s11 goff_s11 ep_s11 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_s11 goff_s11 ep_s11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_s11 gon_s11 vss 2f
cw_goff_s11 goff_s11 vss 2f
cw_c_s11 c_s11 vss 1f

* Cell s12, 64 units
xmn_src_s12 d_s12 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_s12 c_s12 ncas d_s12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_s12 sum gon_s12 c_s12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_s12 dump goff_s12 c_s12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_s12 sum goff_s12 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_s12 gon_s12 sn12 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_s12 gon_s12 sn12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_s12 goff_s12 ep_s12 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_s12 goff_s12 ep_s12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_s12 gon_s12 vss 2f
cw_goff_s12 goff_s12 vss 2f
cw_c_s12 c_s12 vss 1f

* Cell s13, 64 units
xmn_src_s13 d_s13 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_s13 c_s13 ncas d_s13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_s13 sum gon_s13 c_s13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_s13 dump goff_s13 c_s13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_s13 sum goff_s13 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_s13 gon_s13 sn13 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_s13 gon_s13 sn13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_s13 goff_s13 ep_s13 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_s13 goff_s13 ep_s13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_s13 gon_s13 vss 2f
cw_goff_s13 goff_s13 vss 2f
cw_c_s13 c_s13 vss 1f

* Cell s14, 64 units
xmn_src_s14 d_s14 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_s14 c_s14 ncas d_s14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_s14 sum gon_s14 c_s14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_s14 dump goff_s14 c_s14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_s14 sum goff_s14 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_s14 gon_s14 sn14 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_s14 gon_s14 sn14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_s14 goff_s14 ep_s14 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_s14 goff_s14 ep_s14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_s14 gon_s14 vss 2f
cw_goff_s14 goff_s14 vss 2f
cw_c_s14 c_s14 vss 1f

* Cell s15, 64 units
xmn_src_s15 d_s15 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_s15 c_s15 ncas d_s15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_s15 sum gon_s15 c_s15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_s15 dump goff_s15 c_s15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_s15 sum goff_s15 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_s15 gon_s15 sn15 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_s15 gon_s15 sn15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_s15 goff_s15 ep_s15 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_s15 goff_s15 ep_s15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_s15 gon_s15 vss 2f
cw_goff_s15 goff_s15 vss 2f
cw_c_s15 c_s15 vss 1f

* Cell b0, 1 unit
xmn_src_b0 d_b0 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_b0 c_b0 ncas d_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_b0 sum gon_b0 c_b0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_b0 dump goff_b0 c_b0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_b0 sum goff_b0 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_b0 gon_b0 ln0 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_b0 gon_b0 ln0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_b0 goff_b0 ep_b0 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_b0 goff_b0 ep_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_b0 gon_b0 vss 2f
cw_goff_b0 goff_b0 vss 2f
cw_c_b0 c_b0 vss 1f

* Cell b1, 2 units
xmn_src_b1 d_b1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_b1 c_b1 ncas d_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_b1 sum gon_b1 c_b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_b1 dump goff_b1 c_b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_b1 sum goff_b1 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_b1 gon_b1 ln1 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_b1 gon_b1 ln1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_b1 goff_b1 ep_b1 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_b1 goff_b1 ep_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_b1 gon_b1 vss 2f
cw_goff_b1 goff_b1 vss 2f
cw_c_b1 c_b1 vss 1f

* Cell b2, 4 units
xmn_src_b2 d_b2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_b2 c_b2 ncas d_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_b2 sum gon_b2 c_b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_b2 dump goff_b2 c_b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_b2 sum goff_b2 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_b2 gon_b2 ln2 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_b2 gon_b2 ln2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_b2 goff_b2 ep_b2 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_b2 goff_b2 ep_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_b2 gon_b2 vss 2f
cw_goff_b2 goff_b2 vss 2f
cw_c_b2 c_b2 vss 1f

* Cell b3, 8 units
xmn_src_b3 d_b3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_b3 c_b3 ncas d_b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_b3 sum gon_b3 c_b3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_b3 dump goff_b3 c_b3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_b3 sum goff_b3 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_b3 gon_b3 ln3 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_b3 gon_b3 ln3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_b3 goff_b3 ep_b3 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_b3 goff_b3 ep_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_b3 gon_b3 vss 2f
cw_goff_b3 goff_b3 vss 2f
cw_c_b3 c_b3 vss 1f

* Cell b4, 16 units
xmn_src_b4 d_b4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_b4 c_b4 ncas d_b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_b4 sum gon_b4 c_b4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_b4 dump goff_b4 c_b4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_b4 sum goff_b4 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_b4 gon_b4 ln4 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_b4 gon_b4 ln4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_b4 goff_b4 ep_b4 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_b4 goff_b4 ep_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_b4 gon_b4 vss 2f
cw_goff_b4 goff_b4 vss 2f
cw_c_b4 c_b4 vss 1f

* Cell b5, 32 units
xmn_src_b5 d_b5 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_cas_b5 c_b5 ncas d_b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_on_b5 sum gon_b5 c_b5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_off_b5 dump goff_b5 c_b5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy_b5 sum goff_b5 sum vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_don_b5 gon_b5 ln5 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_don_b5 gon_b5 ln5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_doff_b5 goff_b5 ep_b5 vh vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_doff_b5 goff_b5 ep_b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gon_b5 gon_b5 vss 2f
cw_goff_b5 goff_b5 vss 2f
cw_c_b5 c_b5 vss 1f

.ends fine_dac
