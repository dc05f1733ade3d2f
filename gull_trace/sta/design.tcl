# SET BY THE CALLER
# liberty netlist top clock period clock_slew input_slews spef_reads pins properties result drivers driver_result

source [file join [file dirname [info script]] reports.tcl]

# DESIGN
read_liberty $liberty
read_verilog $netlist
link_design $top

# CLOCK AND INPUTS
create_clock -name $clock -period $period [get_ports $clock]
set_clock_transition $clock_slew [get_clocks $clock]
dict for {port slew} $input_slews {
    set_input_delay 0 -clock $clock [get_ports $port]
    set_input_transition $slew [get_ports $port]
}

# PARASITICS
foreach read $spef_reads {
    read_spef {*}[lrange $read 1 end] [lindex $read 0]
}
if {[llength $spef_reads]} {
    check_annotation
}

# ARRIVALS
write_arrivals $pins $properties $result

# REDUCED MODELS
# each driver is a cell output pin or an input port, whose net hangs from the port's term; report_dcalc without -from
# shows every arc into a cell output, and an input port has no arc to show
set entries {}
foreach {driver kind} $drivers {
    if {$kind eq "port"} {
        set pin [sta::get_port_pin [get_ports $driver]]
        set net [[$pin term] net]
        set reports {{}}
    } else {
        set pin [get_pins $driver]
        set net [get_nets -of_objects $pin]
        set reports [dcalc_reports -to $pin]
    }
    lappend entries "  [json_string $driver]: {\"net\": [json_string [get_full_name $net]], \"models\": [pi_models $pin],\
        \"dcalc\": $reports}"
}
write_object $driver_result $entries
