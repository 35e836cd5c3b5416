* Device noise at the DCO's bias points
{prologue}

* Supplies and codes
vsupply vdd 0 {vdd}
{codes}

* Oscillator blocks, the ring frozen at one bias point
xbias vdd 0 ibias_n ibias_p bias_ref
xdac vdd 0 ibias_p {fine} fine_i fine_dac
xcore vdd 0 ibias_p {band} fine_i ring dco_core
xrestore_clk vdd 0 ring restored dco_restore
xrestore_div vdd 0 ring div_in dco_restore
cw_restored restored 0 5f
cw_div_in div_in 0 10f

* Ring nodes held through noiseless 1 Ohm senses, so a sense voltage reads the node's noise current
vhold_n1 hold_n1 0 dc 0
vhold_n2 hold_n2 0 dc 0
vhold_out hold_out 0 dc 0
rsense_n1 xcore.n1 hold_n1 1 noisy=0
rsense_n2 xcore.n2 hold_n2 1 noisy=0
rsense_out ring hold_out 1 noisy=0

* Test currents into the footer and header gate lines
iinject_fine 0 fine_i dc 0 ac 1
iinject_vp 0 xcore.vp dc 0 ac 1

.control
set num_threads=1
set sqrnoise
set filetype=ascii
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
