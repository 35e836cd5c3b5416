# Estimate timing repair and report

set platform_dir $::env(FLOW_HOME)/platforms/sky130hd
set corner $::env(ESTIMATE_CORNER)
set out_dir $::env(ESTIMATE_OUT)
set clocks {ref_clk div_clk}

# Name the module of a pin from its flattened instance name
proc module_of {pin} {
    set name [get_full_name $pin]
    if {[get_property $pin is_port]} {
        return port
    }
    set dot [string first . $name]
    if {$dot < 0} {
        return top
    }
    return [string range $name 0 [expr {$dot - 1}]]
}

# Give the worst slack of a clock's path group, or an empty string without a path
proc group_slack {group delay} {
    set paths [find_timing_paths -path_delay $delay -path_group $group -group_path_count 1]
    if {[llength $paths] == 0} {
        return ""
    }
    return [format %.3f [get_property [lindex $paths 0] slack]]
}

# Count the failing endpoints by start and end module, and report the worst path of each pair
proc failing_by_module {delay file paths_file} {
    set paths [find_timing_paths -path_delay $delay -group_path_count 100000 -endpoint_path_count 1 -slack_max 0 -sort_by_slack]
    set worst [dict create]
    set count [dict create]
    foreach path $paths {
        set start [get_property $path startpoint]
        set end [get_property $path endpoint]
        set key "[module_of $start] -> [module_of $end]"
        dict incr count $key
        if {![dict exists $worst $key]} {
            dict set worst $key [list [get_property $path slack] $start $end]
        }
    }
    set out [open $file w]
    puts $out [format "%-50s %9s %10s" "start -> end module" endpoints "worst (ns)"]
    dict for {key entry} $worst {
        puts $out [format "%-50s %9d %10.3f" $key [dict get $count $key] [lindex $entry 0]]
    }
    close $out
    set out [open $paths_file w]
    close $out
    dict for {key entry} $worst {
        lassign $entry slack start end
        set out [open $paths_file a]
        puts $out "=== $key"
        close $out
        report_checks -path_delay $delay -from $start -to $end -fields {fanout} -digits 3 >> $paths_file
    }
    return [llength $paths]
}

# Give the summary of the worst slacks of both clocks
proc slack_summary {} {
    global clocks
    set fields {}
    foreach clock $clocks {
        lappend fields "$clock setup [group_slack $clock max] hold [group_slack $clock min]"
    }
    return [join $fields ", "]
}

# Read the cells, the netlist and the constraints
puts "sta: reading [file tail $::env(ESTIMATE_LIB)] and the netlist"
read_lef $platform_dir/lef/sky130_fd_sc_hd.tlef
read_lef $platform_dir/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(ESTIMATE_LIB)
read_verilog $out_dir/netlist.v
link_design hunker_tick_logic
read_sdc $::env(ESTIMATE_SDC)
set_dont_use $::env(ESTIMATE_DONT_USE)

# Derate and drop the wires
# Give repair a negligible resistance and capacitance a micron, because the estimate has no placement.
# Timing without parasitics takes the Liberty file's default wire load (Small, 0.3 fF at a fanout of one).
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set_wire_rc -signal -resistance 1e-6 -capacitance 1e-6
set_wire_rc -clock -resistance 1e-6 -capacitance 1e-6

puts "sta: before repair, [slack_summary]"
report_checks -path_delay max -group_path_count 10 -fields {fanout} -digits 3 > $out_dir/setup_paths_unrepaired.txt

# Repair slew, capacitance and fanout, then setup, then hold
puts "sta: repair_design"
repair_design -pre_placement -match_cell_footprint
puts "sta: repair_timing -setup"
repair_timing -setup -repair_tns 100 -match_cell_footprint
puts "sta: repair_timing -hold"
repair_timing -hold -repair_tns 100 -match_cell_footprint

# Report the repaired netlist
report_checks -path_delay max -group_path_count 10 -fields {fanout} -digits 3 > $out_dir/setup_paths.txt
report_checks -path_delay min -group_path_count 10 -fields {fanout} -digits 3 > $out_dir/hold_paths.txt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out_dir/design_rules.txt
set setup_failing [failing_by_module max $out_dir/setup_modules.txt $out_dir/setup_module_paths.txt]
set hold_failing [failing_by_module min $out_dir/hold_modules.txt $out_dir/hold_module_paths.txt]
report_design_area > $out_dir/area.txt
write_verilog $out_dir/netlist_repaired.v

set summary "$corner: [slack_summary], failing endpoints setup $setup_failing hold $hold_failing"
set out [open $out_dir/summary.txt w]
puts $out $summary
close $out
puts "sta: $summary"
