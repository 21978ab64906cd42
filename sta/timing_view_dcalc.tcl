# Arc delay calculation of one cell on a stated slew and load, min and max
read_liberty $::env(CHALK_LIB)
read_verilog $::env(CHALK_NETLIST)
link_design $::env(CHALK_TOP)
read_sdc $::env(CHALK_SDC)

# Drive every input with the slew and load every output with the capacitor
set_input_transition $::env(CHALK_SLEW) [all_inputs]
set_load $::env(CHALK_LOAD) [all_outputs]

# Print the slew at the arc's input, which no pin capacitance can move
set input_vertex [lindex [[get_pins $::env(CHALK_FROM)] vertices] 0]
set time_scale [sta::unit_scale time]
foreach min_max {min max} {
    foreach rise_fall {rise fall} {
        set slew [expr {[$input_vertex slew $rise_fall $min_max] / $time_scale}]
        puts [format "input %s %s %.17g" $min_max $rise_fall $slew]
    }
}

# Report the arc on the min and the max path
foreach min_max {min max} {
    puts "dcalc $min_max"
    report_dcalc -from $::env(CHALK_FROM) -to $::env(CHALK_TO) -$min_max -digits 10
}
puts "dcalc done"
