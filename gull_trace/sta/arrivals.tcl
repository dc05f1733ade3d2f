# SET BY THE CALLER
# liberty netlist top spef_reads sdf parasitics clock_slew input_slews pins properties result drivers driver_result

source [file join [file dirname [info script]] reports.tcl]

# DESIGN
read_liberty $liberty
read_verilog $netlist
link_design $top

# CLOCK AND INPUTS
# a virtual clock times the data inputs when no flop is in the netlist
if {[llength [get_ports -quiet clk]]} {
    create_clock -name clk -period 10000 [get_ports clk]
    set_clock_transition $clock_slew [get_clocks clk]
} else {
    create_clock -name clk -period 10000
}
dict for {port slew} $input_slews {
    set_input_delay 0 -clock clk [get_ports $port]
    set_input_transition $slew [get_ports $port]
}

# PARASITICS
# each read is a path and its read_spef options, and a later read replaces a net in its analyses
foreach read $spef_reads {
    read_spef {*}[lrange $read 1 end] [lindex $read 0]
}
if {$sdf ne ""} {
    read_sdf $sdf
}
if {$parasitics ne ""} {
    source $parasitics
}
set loaded [expr {[llength $spef_reads] || $parasitics ne ""}]
if {$loaded} {
    check_annotation
}

# ARRIVALS
write_arrivals $pins $properties $result

# REDUCED MODELS
# report_parasitic_annotation looks at max analysis alone, and report_dcalc is the only place that shows a net
# dropped to a lumped load, so both are written for the caller to check
if {$loaded && [llength $drivers]} {
    set entries {}
    foreach {input output} $drivers {
        set driver [get_pins $output]
        set net [get_full_name [get_nets -of_objects $driver]]
        lappend entries "  [json_string $output]: {\"input\": [json_string $input], \"net\": [json_string $net],\
            \"models\": [pi_models $driver], \"dcalc\": [dcalc_reports -from [get_pins $input] -to $driver]}"
    }
    write_object $driver_result $entries
}
