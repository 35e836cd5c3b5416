* integrator: C_int, its reset switch and vref
.subckt integrator vdd vss reset reset_b cap vref

* integrating capacitor
* cm_int: four 31.5 um squares, 8 pF at 2 fF/um2
xcm_int cap vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=4

* reset switch
* mn_reset, mp_reset: about 1 kOhm, small against the 10 kOhm of the vref divider
xmn_reset cap reset vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_reset cap reset_b vref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mid-supply reference
* r_top, r_bottom: 20 kOhm each, 45 uA. The pump headroom is equal on both sides at vdd/2,
* and the 10 kOhm source brings an empty C_int to within 0.3% of vref in eight frames.
xr_top vdd vref vss sky130_fd_pr__res_high_po_0p69 l=42
xr_bottom vref vss vss sky130_fd_pr__res_high_po_0p69 l=42
* cm_vref: 2 pF holds vref against comparator kickback
xcm_vref vref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cw_cap cap vss 10f $ pump output to the capacitor array and the comparator, 60 um of met2
.ends integrator
