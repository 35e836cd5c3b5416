* DCO impulse sensitivity, gate-line kicks and a fine-code step
{prologue}
{fixture}

* Supplies
vsupply vdd 0 {vdd}
vaux vdd_aux 0 {vdd}

* Band and fine code behind 1 kOhm, fine bits with 100 ps edges as the logic's bridge drives them
{sources}

* Oscillator with the divider's input as the restore's load
xdco vdd 0 vdd_aux {band} {fine} ibias_n ibias_p clk_out div_in dco_fixture
cw_div_in div_in 0 10f $ divider input, its first inverter and 20 um of wire

* Charge kicks, 20 ps triangles
ikick_n1 0 xdco.xcore.n1 pwl({kicks_n1})
ikick_n2 0 xdco.xcore.n2 pwl({kicks_n2})
ikick_out 0 xdco.ring pwl({kicks_out})
ikick_fine 0 xdco.fine_i pwl({kicks_fine})
ikick_vp 0 xdco.xcore.vp pwl({kicks_vp})

* Start the ring off its balanced point
.ic v(xdco.xcore.n1)=0
.option method=trap klu reltol={reltol}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
wrdata {edges_file} v(xdco.ring) v(xdco.xcore.n1) v(xdco.xcore.n2)
.endc
.end
