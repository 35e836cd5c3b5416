# Estimate synthesis for sky130hd

yosys -import

set flow_home $::env(FLOW_HOME)
set platform_dir $flow_home/platforms/sky130hd
set liberty $::env(ESTIMATE_LIB)
set out_dir $::env(ESTIMATE_OUT)
set top hunker_tick_logic

set dont_use_args {}
foreach cell $::env(ESTIMATE_DONT_USE) {
    lappend dont_use_args -dont_use $cell
}

# Read the cells and the design
puts "synth: reading [llength $::env(ESTIMATE_SOURCES)] sources with read_slang"
read_liberty -overwrite -setattr liberty_cell -lib $liberty
read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses $liberty
read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions --top $top \
    {*}$::env(ESTIMATE_SOURCES) $platform_dir/cells_clkgate_hd.v
setattr -unset init
hierarchy -check -top $top
opt_clean -purge

# Run the coarse and fine steps with Kogge-Stone carry chains, flat
puts "synth: generic synthesis, SYNTH_ARGS '$::env(SYNTH_ARGS)'"
set synth_args [concat $::env(SYNTH_ARGS) -extra-map $flow_home/platforms/common/lcu_kogge_stone.v]
synth -flatten -run :fine {*}$synth_args
synth -top $top -run fine: {*}$synth_args
chformal -remove
delete t:\$print
yosys rename -wire
opt -purge

# Map full adders, latches and flops
puts "synth: mapping adders and flops to [file tail $liberty]"
extract_fa
techmap -map $platform_dir/cells_adders_hd.v
techmap
opt -fast -purge
techmap -map $platform_dir/cells_latch_hd.v
dfflibmap -liberty $liberty {*}$dont_use_args
opt
setundef -zero

# Map the logic with the stock speed script
puts "synth: abc with abc_speed.script"
set constr [open $out_dir/abc.constr w]
puts $constr "set_driving_cell sky130_fd_sc_hd__buf_1"
puts $constr "set_load 5"
close $constr
abc -script $flow_home/scripts/abc_speed.script -liberty $liberty {*}$dont_use_args \
    -constr $out_dir/abc.constr -D $::env(ESTIMATE_ABC_PERIOD)

# Tidy and tie off
splitnets
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_4 A X

# Report and write the netlist
tee -o $out_dir/synth_check.txt check
tee -o $out_dir/synth_stat.txt stat -liberty $liberty
check -assert -mapped
write_verilog -nohex -nodec $out_dir/netlist.v
puts "synth: wrote $out_dir/netlist.v"
