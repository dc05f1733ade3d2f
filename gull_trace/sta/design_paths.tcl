# SET BY THE CALLER
# liberties quiet netlist top clock period clock_slew spef_reads rule through own_arcs result

source [file join [file dirname [info script]] reports.tcl]

proc json_list {items} {
    return "\[[join $items {, }]\]"
}

proc pin_fields {pin} {
    set instance [get_cells -of_objects $pin]
    return "\"pin\": [json_string [get_full_name $pin]], \"instance\": [json_string [get_full_name $instance]],\
        \"cell\": [json_string [get_property $instance ref_name]], \"port\": [json_string [get_property $pin lib_pin_name]],\
        \"direction\": [json_string [get_property $pin direction]]"
}

# DESIGN
# the kit's SIMPLE Liberty puts timing groups under output pins (message 1212), harmless for these cells
foreach id $quiet {
    suppress_msg $id
}
foreach liberty $liberties {
    read_liberty $liberty
}
read_verilog $netlist
link_design $top

# CLOCK
create_clock -name $clock -period $period [get_ports $clock]
set_clock_transition $clock_slew [get_clocks $clock]

# PARASITICS
foreach read $spef_reads {
    read_spef {*}[lrange $read 1 end] [lindex $read 0]
}

# PATH
set clock_pins [all_registers -clock_pins]
set data_pins [all_registers -data_pins]
set clock_nets {}
foreach pin $clock_pins {
    set net [get_full_name [get_nets -of_objects $pin]]
    if {[lsearch -exact $clock_nets $net] < 0} {
        lappend clock_nets $net
    }
}
set chosen_net ""
switch -- $rule {
    longest {
        set ends [find_timing_paths -from $clock_pins -to $data_pins -path_delay max -sort_by_slack]
    }
    widest {
        # nets by pin count, most first and then by name, and the first that a register path runs through
        set counted {}
        foreach net [get_nets *] {
            set name [get_full_name $net]
            if {[lsearch -exact $clock_nets $name] >= 0} {
                continue
            }
            lappend counted [list $name [expr {[llength [get_pins -quiet -of_objects $net]]\
                + [llength [get_ports -quiet -of_objects $net]]}]]
        }
        set ends {}
        # OpenSTA 3.1.0 crashes on -through a net, so a path is found through the net's driver pin
        foreach entry [lsort -integer -decreasing -index 1 [lsort -index 0 $counted]] {
            set driver [get_pins -quiet -of_objects [get_nets [lindex $entry 0]] -filter "direction==output"]
            if {![llength $driver]} {
                continue
            }
            set ends [find_timing_paths -from $clock_pins -through $driver -to $data_pins -path_delay max -sort_by_slack]
            if {[llength $ends]} {
                set chosen_net [lindex $entry 0]
                break
            }
        }
    }
    through {
        # every point of a path already chosen, with its edge
        # with own_arcs, the arcs from a path cell's other inputs are disabled, so that no slew of another arc
        # is merged into a path pin's
        if {$own_arcs} {
            foreach {input input_edge output output_edge} [lrange $through 2 end-2] {
                set cell [get_cells -of_objects [get_pins $input]]
                set to [get_property [get_pins $output] lib_pin_name]
                foreach pin [get_pins -of_objects $cell -filter "direction==input"] {
                    set from [get_property $pin lib_pin_name]
                    if {$from ne [get_property [get_pins $input] lib_pin_name]} {
                        set_disable_timing -from $from -to $to $cell
                    }
                }
            }
        }
        set options {}
        foreach {pin edge} [lrange $through 0 end-2] {
            lappend options "-${edge}_through" [get_pins $pin]
        }
        lassign [lrange $through end-1 end] last edge
        set ends [find_timing_paths -from $clock_pins {*}$options -${edge}_to [get_pins $last] -path_delay max]
    }
    default {
        error "unknown path rule '$rule' (longest, widest or through)"
    }
}
if {![llength $ends]} {
    error "no path from a register clock pin to a register data pin for rule $rule"
}
set worst [lindex $ends 0]

# POINTS
# a point's edge is read from its tag (^max or vmax), and its slew is the pin's worst for that edge, both in ps
set points {}
set path_nets {}
set instances {}
foreach point [get_property $worst points] {
    set pin [$point pin]
    if {![regexp {(\^|v)max } [$point tag] -> mark]} {
        error "path point [get_full_name $pin]: no edge in tag '[$point tag]'"
    }
    set edge [expr {$mark eq "^" ? "rise" : "fall"}]
    set net [get_full_name [get_nets -of_objects $pin]]
    lappend points "{[pin_fields $pin], \"net\": [json_string $net], \"edge\": \"$edge\",\
        \"arrival\": [get_property $point arrival], \"slew\": [get_property $pin slew_max_$edge]}"
    if {[lsearch -exact $path_nets $net] < 0} {
        lappend path_nets $net
    }
}

# CONNECTIVITY
# every instance on a path net, and every net on one of their pins but the clock's
foreach net $path_nets {
    foreach pin [get_pins -of_objects [get_nets $net]] {
        set name [get_full_name [get_cells -of_objects $pin]]
        if {[lsearch -exact $instances $name] < 0} {
            lappend instances $name
        }
    }
}
set cells {}
set nets $path_nets
foreach name $instances {
    set instance [get_cells $name]
    set connected {}
    foreach pin [get_pins -of_objects $instance] {
        # the state pins of a flop (IQ, IQN) are internal and have no net
        if {[get_property $pin direction] eq "internal"} {
            continue
        }
        set found [get_nets -quiet -of_objects $pin]
        set net [expr {[llength $found] && $found ne "NULL" ? [get_full_name $found] : ""}]
        lappend connected "[json_string [get_property $pin lib_pin_name]]: [json_string $net]"
        if {$net ne "" && [lsearch -exact $clock_nets $net] < 0 && [lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    lappend cells "[json_string $name]: {\"cell\": [json_string [get_property $instance ref_name]],\
        \"pins\": {[join $connected {, }]}}"
}
set described {}
foreach net $nets {
    set pins {}
    foreach pin [get_pins -of_objects [get_nets $net]] {
        lappend pins "{[pin_fields $pin]}"
    }
    set ports {}
    foreach port [get_ports -quiet -of_objects [get_nets $net]] {
        lappend ports [json_string [get_full_name $port]]
    }
    lappend described "[json_string $net]: {\"pins\": [json_list $pins], \"ports\": [json_list $ports]}"
}

# RESULT
set file [open $result w]
puts $file "{\"rule\": [json_string $rule], \"net\": [json_string $chosen_net], \"clock_nets\": [json_list [lmap net $clock_nets {json_string $net}]],"
puts $file "\"points\": \[\n[join $points ",\n"]\n\],"
puts $file "\"instances\": {\n[join $cells ",\n"]\n},"
puts $file "\"nets\": {\n[join $described ",\n"]\n}}"
close $file
