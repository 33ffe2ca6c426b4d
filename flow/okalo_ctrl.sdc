# OKALO control logic constraints

set reference_period 31.25
set divided_period 10.5

# Clocks
create_clock -name clk -period $reference_period [get_ports clk]
create_clock -name div_clk -period $divided_period [get_ports div_clk]

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
if {$tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate both corners
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drive and load the ports
# Every output drives a few gates inside the oscillator macro, the largest
# being the fast-settle switches, so 50 fF covers the gates and the wire.
set data_inputs [get_ports {rst_n enable_req mode_req target[*]}]
set clock_inputs [get_ports {clk div_clk}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $data_inputs $clock_inputs]
set_load 0.05 $outputs

# Find the register clock pin nearest the mean arrival of a clock
proc okalo_reference_pin {clock_name} {
    set pins [all_registers -rise_clock $clock_name -clock_pins]
    if {[llength $pins] == 0} {
        error "no register on clock $clock_name"
    }
    set total 0.0
    foreach pin $pins {
        set total [expr {$total + [get_property $pin arrival_max_rise]}]
    }
    set mean [expr {$total / [llength $pins]}]
    set nearest ""
    set distance inf
    foreach pin $pins {
        set gap [expr {abs([get_property $pin arrival_max_rise] - $mean)}]
        if {$gap < $distance} {
            set nearest $pin
            set distance $gap
        }
    }
    return $nearest
}

# Budget the ports against the radio's registers on clk
# The radio's registers sit on the same balanced clock as this block's, so
# once the tree is built the budgets count from the mean clock arrival here
# rather than from the ideal edge. The radio's logic takes 30% of the period
# on each side. The fastest outside path is a register right at the pin, and
# the outside register's hold time is taken as 0.1 ns.
set outside_ns [expr {0.3 * $reference_period}]
set outside_clock [list -clock clk]
if {$tree_built} {
    lappend outside_clock -reference_pin [okalo_reference_pin clk]
}
set_input_delay {*}$outside_clock -max $outside_ns $data_inputs
set_input_delay {*}$outside_clock -min 0.2 $data_inputs
set_output_delay {*}$outside_clock -max $outside_ns $outputs
set_output_delay {*}$outside_clock -min -0.1 $outputs

# Bound the Gray count crossing to one divided period, so that no two bits
# of one count can be sampled more than one count apart. Hold across the
# asynchronous boundary has no meaning.
set_max_delay -from [get_clocks div_clk] -to [get_clocks clk] -ignore_clock_latency $divided_period
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk]

# Bound the reset's release into the divided clock's own synchroniser alike.
# The bound counts from the radio's edge, so it holds the port's budget plus
# one divided period. The reset is asynchronous to div_clk, so it has no
# removal check there.
set_max_delay -from [get_ports rst_n] -to [get_clocks div_clk] -ignore_clock_latency [expr {$outside_ns + $divided_period}]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks div_clk]
