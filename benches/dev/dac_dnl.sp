DAC transfer
.include ../../spice/bias_ref.spice
.include ../../spice/fine_dac.spice
.include ../../spice/dco_core.spice

* Supplies
vdd vdd 0 {vdd}
vaux vdd_aux 0 {vdd}

* Fine code sources behind 1 kOhm into kit buffers
vf9 fine9_src 0 dc 0
vf8 fine8_src 0 dc 0
vf7 fine7_src 0 dc 0
vf6 fine6_src 0 dc 0
vf5 fine5_src 0 dc 0
vf4 fine4_src 0 dc 0
vf3 fine3_src 0 dc 0
vf2 fine2_src 0 dc 0
vf1 fine1_src 0 dc 0
vf0 fine0_src 0 dc 0
rf9 fine9_src fine9 1k
rf8 fine8_src fine8 1k
rf7 fine7_src fine7 1k
rf6 fine6_src fine6 1k
rf5 fine5_src fine5 1k
rf4 fine4_src fine4 1k
rf3 fine3_src fine3 1k
rf2 fine2_src fine2 1k
rf1 fine1_src fine1 1k
rf0 fine0_src fine0 1k
xdf9 fine9 0 0 vdd_aux vdd_aux f9 sky130_fd_sc_hd__buf_1
xdf8 fine8 0 0 vdd_aux vdd_aux f8 sky130_fd_sc_hd__buf_1
xdf7 fine7 0 0 vdd_aux vdd_aux f7 sky130_fd_sc_hd__buf_1
xdf6 fine6 0 0 vdd_aux vdd_aux f6 sky130_fd_sc_hd__buf_1
xdf5 fine5 0 0 vdd_aux vdd_aux f5 sky130_fd_sc_hd__buf_1
xdf4 fine4 0 0 vdd_aux vdd_aux f4 sky130_fd_sc_hd__buf_1
xdf3 fine3 0 0 vdd_aux vdd_aux f3 sky130_fd_sc_hd__buf_1
xdf2 fine2 0 0 vdd_aux vdd_aux f2 sky130_fd_sc_hd__buf_1
xdf1 fine1 0 0 vdd_aux vdd_aux f1 sky130_fd_sc_hd__buf_1
xdf0 fine0 0 0 vdd_aux vdd_aux f0 sky130_fd_sc_hd__buf_1

* Bias, DAC and the core it feeds, with the DAC current read in series
xbias vdd 0 ibias_n ibias_p bias_ref
xdac vdd 0 ibias_p f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 dac_out fine_dac
vmeter dac_out fine_i dc 0
xcore vdd 0 ibias_p band4 band3 band2 band1 band0 fine_i ring dco_core
vband4 band4 0 dc {vdd}
vband3 band3 0 dc 0
vband2 band2 0 dc 0
vband1 band1 0 dc 0
vband0 band0 0 dc 0

.control
set num_threads=1
setplot const
let vsup = 0
let code = 0
let bit = 0
let weight = 0
let level = 0
let current_whole = 0
let current_fraction = 0
let fine_i_v = 0
op
let vsup = v(vdd)
echo "* code whole_na fraction_na fine_i_v" > dac_dnl.txt
let code = 0
while code < 1024
  let bit = 0
  while bit < 10
    let weight = 2^bit
    let level = vsup*(floor(code/weight) - 2*floor(code/(2*weight)))
    set source = vf{$&bit}
    alter $source dc = $&level
    let bit = bit + 1
  end
  op
  * Print the current in nA apart from its fraction, since echo keeps six digits
  let current_whole = floor(i(vmeter)*1e9)
  let current_fraction = i(vmeter)*1e9 - current_whole
  let fine_i_v = v(fine_i)
  echo "$&code $&current_whole $&current_fraction $&fine_i_v" >> dac_dnl.txt
  if code - 128*floor(code/128) = 0
    echo "dac_dnl: code $&code"
  end
  destroy all
  let code = code + 1
end
.endc
.end
