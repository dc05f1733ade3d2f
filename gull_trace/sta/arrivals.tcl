# SET BY THE CALLER
# liberty netlist top spef_reads sdf parasitics clock_slew input_slews pins properties result drivers driver_result

proc json_string {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n \r \\r \t \\t] $text]\""
}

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

# ANNOTATION
# an *RC on a pin of another net is dropped without a warning, so every driver read must be whole
if {$loaded} {
    sta::redirect_string_begin
    report_parasitic_annotation
    set annotation [sta::redirect_string_end]
    if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
        error "parasitics do not cover every load: $annotation"
    }
}

# ARRIVALS
# get_property crashes OpenSTA 3.1.0 when it is the first to update timing after read_spef, so timing is found first
sta::find_timing 1
set entries {}
foreach pin $pins {
    set fields {}
    foreach property $properties {
        set value [get_property [get_pins $pin] $property]
        if {![string is double -strict $value]} {
            set value null
        }
        lappend fields "\"$property\": $value"
    }
    lappend entries "  \"$pin\": {[join $fields {, }]}"
}
set file [open $result w]
puts $file "{\n[join $entries ",\n"]\n}"
close $file

# REDUCED MODELS
# report_parasitic_annotation looks at max analysis alone, and report_dcalc is the only place that shows a net
# dropped to a lumped load, so both are written for the caller to check
if {$loaded && [llength $drivers]} {
    set entries {}
    foreach {input output} $drivers {
        set driver [get_pins $output]
        set models {}
        foreach edge {rise fall} {
            foreach analysis {max min} {
                set values {}
                foreach value [sta::find_pi_elmore $driver $edge $analysis] {
                    lappend values [expr {[string is double -strict $value] ? $value : "null"}]
                }
                lappend models "\"$edge $analysis\": \[[join $values {, }]\]"
            }
        }
        set reports {}
        foreach analysis {max min} {
            sta::redirect_string_begin
            report_dcalc -from [get_pins $input] -to $driver -$analysis
            lappend reports "\"$analysis\": [json_string [sta::redirect_string_end]]"
        }
        set net [get_full_name [get_nets -of_objects $driver]]
        lappend entries "  [json_string $output]: {\"input\": [json_string $input], \"net\": [json_string $net],\
            \"models\": {[join $models {, }]}, \"dcalc\": {[join $reports {, }]}}"
    }
    set file [open $driver_result w]
    puts $file "{\n[join $entries ",\n"]\n}"
    close $file
}
