# Timed path through one library

# Read a setting from the environment
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        return ""
    }
    return $::env($name)
}

proc input_file {name} {
    set file [setting $name]
    if {$file eq ""} {
        error "$name is not set"
    }
    if {![file isfile $file] || ![file readable $file]} {
        error "$name names no readable file: $file"
    }
    return $file
}

# Run an OpenSTA command, pass its report on and stop at any complaint.
# OpenSTA carries on after a Warning, for example by making a black box of an
# unknown cell or by dropping a SPEF net, and would then time another circuit.
proc checked {args} {
    sta::redirect_string_begin
    set status [catch {uplevel 1 $args} result options]
    set report [sta::redirect_string_end]
    puts -nonewline $report
    if {$status != 0} {
        return -options $options $result
    }
    foreach line [split $report "\n"] {
        if {[regexp {^(Warning|Error)} $line]} {
            error "OpenSTA complained during [lindex $args 0]: $line"
        }
    }
    return $result
}

proc ns {seconds} {
    return [format %.9f [expr {$seconds * 1e9}]]
}

proc pf {farads} {
    return [format %.9f [expr {$farads * 1e12}]]
}

proc edge_name {point} {
    return [expr {[$point edge] eq "^" ? "rise" : "fall"}]
}

# Take one figure from a report_dcalc text
proc report_value {report pattern what} {
    if {![regexp $pattern $report -> value] || ![string is double -strict $value]} {
        error "no $what in the delay calculation report:\n$report"
    }
    return $value
}

# Print every arc from ENTRY to OUTPUT that ends in OUTPUT_EDGE
proc print_arcs {launch entry output output_edge scene} {
    set entry_vertex [lindex [$entry vertices] 0]
    set output_vertex [lindex [$output vertices] end]
    set instance [get_full_name [$output instance]]
    set from [get_name [$entry port]]
    set to [get_name [$output port]]
    set count 0
    set iterator [$entry_vertex out_edge_iterator]
    while {[$iterator has_next]} {
        set edge [$iterator next]
        if {[$edge to] ne $output_vertex || [$edge role] eq "wire"} {
            continue
        }

        # Write the when condition the way the library does
        set when [string map {* & + |} [$edge cond]]
        if {$when eq ""} {
            set when -
        }

        foreach arc [$edge timing_arcs] {
            if {[$arc to_edge_name] ne $output_edge} {
                continue
            }
            set in_slew [$entry_vertex slew [$arc from_edge_name] max]
            set delay [$edge arc_delay $arc $scene max]

            # Take the load and output slew from the arc's own report_dcalc
            # text, in library units, because OpenSTA keeps neither per arc.
            # With parasitics the load is the effective capacitance. The slew
            # kept at the pin is the driver waveform slew, not the table slew.
            set report [sta::report_delay_calc_cmd $edge $arc $scene max 9]
            set reported_slew [report_value $report {input_net_transition = (\S+)} "input slew"]
            if {abs($reported_slew - $in_slew * 1e9) > 1e-6} {
                error "$instance $from->$to: report_dcalc uses input slew $reported_slew ns, the pin has [ns $in_slew]"
            }
            if {[string match "*Ceff=*" $report]} {
                set load [report_value $report {Ceff=(\S+)} "effective capacitance"]
            } else {
                set load [report_value $report {total_output_net_capacitance = (\S+)} "load"]
            }
            if {[string match "*Driver waveform slew = *" $report]} {
                set out_slew [report_value $report {Driver waveform slew = (\S+)} "driver slew"]
            } else {
                set out_slew [report_value $report {\nSlew = (\S+)} "output slew"]
            }
            puts "arc $launch $instance $from $to $output_edge $when [ns $in_slew]\
                [format %.9f $load] [ns $delay] [format %.9f $out_slew]"
            incr count
        }
    }
    $iterator finish
    if {$count == 0} {
        error "no arc from [get_full_name $entry] to [get_full_name $output] ends in $output_edge"
    }
}

# Print the wire from DRIVER to LOAD with OpenSTA's reduced model of its net
proc print_wire {launch driver load edge delay scene} {
    set net [$driver net]
    set model [sta::find_pi_elmore $driver $edge max]
    if {[llength $model] != 3} {
        error "net [get_full_name $net] has no parasitics"
    }
    lassign $model near_cap resistance far_cap
    set wire_cap [$net wire_capacitance $scene max]

    # Take the load pin's own capacitance from the far end of the pi model,
    # which holds the pin and the wire capacitance beyond the resistor
    set pin_cap [expr {$far_cap - ($wire_cap - $near_cap)}]
    puts "wire $launch [get_full_name $net] [get_full_name $driver] [get_full_name $load] [ns $delay]\
        [format %.6f $resistance] [format %.6f [expr {$wire_cap * 1e15}]] [pf $pin_cap]"
}

# Check the settings
set library [input_file CHALK_LIB]
set netlist [input_file CHALK_NETLIST]
set constraints [input_file CHALK_SDC]
set spef [setting CHALK_SPEF]
set sdf [setting CHALK_SDF]
set sdf_out [setting CHALK_SDF_OUT]
if {($spef eq "") == ($sdf eq "")} {
    error "set exactly one of CHALK_SPEF and CHALK_SDF"
}
if {$sdf ne "" && $sdf_out ne ""} {
    error "CHALK_SDF_OUT goes with CHALK_SPEF, not with CHALK_SDF"
}

# Refuse other units, because the SDC, the SDF digits and the report_dcalc
# text are read as ns and pF
checked read_liberty $library
foreach {quantity expected} {time ns capacitance pF resistance kohm} {
    set unit [sta::unit_scale_abbrev_suffix $quantity]
    if {$unit ne $expected} {
        error "the library $quantity unit is $unit, not $expected"
    }
}

# Read the design and its parasitics or delays
checked read_verilog $netlist
checked link_design path
checked read_sdc $constraints
if {$spef ne ""} {
    checked read_spef [input_file CHALK_SPEF]
} else {
    checked read_sdf [input_file CHALK_SDF]
}
set scene [sta::cmd_scene]

# Print the points, the stage arcs and the wires of the worst path of each launch
foreach launch {rise fall} {
    set ends [checked find_timing_paths -${launch}_from [get_ports path_in] \
        -to [get_ports path_out] -path_delay max]
    if {[llength $ends] != 1} {
        error "no $launch path from path_in to path_out"
    }
    set points [get_property [lindex $ends 0] points]
    set start [get_property [lindex $points 0] pin]
    set end [get_property [lindex $points end] pin]
    if {[get_full_name $start] ne "path_in" || [get_full_name $end] ne "path_out"} {
        error "the $launch path runs from [get_full_name $start] to [get_full_name $end]"
    }

    # Leave out the path_out port, which is on the net of the last stage output
    set points [lrange $points 0 end-1]
    foreach point $points {
        set pin [get_property $point pin]
        set edge [edge_name $point]
        set vertex [lindex [$pin vertices] end]
        puts "pin $launch [get_full_name $pin] $edge [ns [$point arrival]] [ns [$vertex slew $edge max]]"
    }

    for {set index 1} {$index < [llength $points]} {incr index} {
        set point [lindex $points $index]
        set pin [get_property $point pin]
        if {[$pin is_top_level_port] || [get_property $pin direction] eq "input"} {
            continue
        }
        set entry [get_property [lindex $points [expr {$index - 1}]] pin]
        checked print_arcs $launch $entry $pin [edge_name $point] $scene
    }

    # Print each wire between two stages, from the SPEF only
    if {$spef eq ""} {
        continue
    }
    for {set index 1} {$index < [llength $points] - 1} {incr index} {
        set point [lindex $points $index]
        set driver [get_property $point pin]
        if {[$driver is_top_level_port] || [get_property $driver direction] eq "input"} {
            continue
        }
        set next [lindex $points [expr {$index + 1}]]
        set delay [expr {[$next arrival] - [$point arrival]}]
        checked print_wire $launch $driver [get_property $next pin] [edge_name $point] $delay $scene
    }
}

# Write the delays for the second run
if {$sdf_out ne ""} {
    checked write_sdf -digits 6 -no_timestamp -no_version $sdf_out
    if {![file isfile $sdf_out] || [file size $sdf_out] == 0} {
        error "write_sdf left no file $sdf_out"
    }
}
puts "path done"
