# hunker_tick_logic constraints

current_design hunker_tick_logic

set clk_period 16.0
set div_period 3.0
set io_budget [expr {0.2 * $clk_period}]

# Clocks
create_clock -name ref_clk -period $clk_period [get_ports ref_clk]

# Constrain the divided clock at ratio 8 in the fastest band, 2.6 GHz / 8 = 325 MHz, rounded up to 333 MHz
create_clock -name div_clk -period $div_period [get_ports div_clk]

# Cut the Gray count's crossing, which two flops on the falling edge of ref_clk synchronise
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks div_clk]

# Resets
# Cut the asynchronous assertion of rst_n and presetn. The release of each is synchronised by two
# flops, and the recovery of every flop from the synchronised resets is still checked.
set_false_path -from [get_ports {rst_n presetn}]

# TDC word
# Take the word 2.0 ns after the rising edge of ref_clk. The sampling clock follows the reference
# pin by 1.20 ns at ss_hot and the sense flops settle within 0.69 ns, 1.89 ns in all (the TDC guide).
set_input_delay -max 2.0 -clock ref_clk [get_ports {tdc_word[*]}]
set_input_delay -min 0.0 -clock ref_clk [get_ports {tdc_word[*]}]

# APB and characterizer inputs
# Give the source a fifth of the period for its clock to output and its wires. The APB master
# launches on the rising edge, and the characterizer's chr_bit changes on the falling edge.
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -max $io_budget -clock ref_clk $apb_inputs
set_input_delay -min 0.0 -clock ref_clk $apb_inputs
set_input_delay -max $io_budget -clock ref_clk -clock_fall [get_ports chr_bit]
set_input_delay -min 0.0 -clock ref_clk -clock_fall [get_ports chr_bit]

# Outputs
# Keep a fifth of the period for the wires and the receiver. The characterizer takes tap, cal_omit
# and int_reset on the falling edge, and everything else is taken by the next rising edge.
set characterizer_outputs [get_ports {tap cal_omit int_reset}]
set rising_outputs [get_ports {prdata[*] pready pslverr band[*] fine_code[*] divide_ratio[*] dither[*] locked fallback}]
set_output_delay -max $io_budget -clock ref_clk $rising_outputs
set_output_delay -min 0.0 -clock ref_clk $rising_outputs
set_output_delay -max $io_budget -clock ref_clk -clock_fall $characterizer_outputs
set_output_delay -min 0.0 -clock ref_clk -clock_fall $characterizer_outputs

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Normalisation products of the loop filter
# The filter's stage counter loads codes_per_step two falling edges after the held inputs last
# moved, and prop_product and int_product two falling edges after codes_per_step and three after
# the held inputs, and it starts again whenever the inputs move, so each product has two periods.
# Hold stays on the launching edge. A flop's own hold path through its enable is not relaxed.
# The flops are found by name in a flat netlist (loop_filter.held[3]...) or a hierarchical one.
proc filter_flops {register} {
    set found {}
    foreach cell [get_cells -hierarchical *] {
        set name [get_full_name $cell]
        if {![string match *df* [get_property $cell ref_name]]} {
            continue
        }
        foreach prefix [list "loop_filter.$register\[" "loop_filter/$register\[" "loop_filter/${register}_reg"] {
            if {[string first $prefix $name] == 0} {
                lappend found $cell
                break
            }
        }
    }
    if {[llength $found] == 0} {
        error "constraints: no flop of loop_filter.$register"
    }
    return $found
}
set held_flops [filter_flops held]
set codes_flops [filter_flops codes_per_step]
set product_flops [concat [filter_flops prop_product] [filter_flops int_product]]
set_multicycle_path 2 -setup -from $held_flops -to $codes_flops
set_multicycle_path 1 -hold -from $held_flops -to $codes_flops
set_multicycle_path 2 -setup -from [concat $held_flops $codes_flops] -to $product_flops
set_multicycle_path 1 -hold -from [concat $held_flops $codes_flops] -to $product_flops
