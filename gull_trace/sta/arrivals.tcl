# SET BY THE CALLER
# liberty netlist top spef sdf parasitics clock_slew input_slews pins result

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
if {$spef ne ""} {
    read_spef $spef
}
if {$sdf ne ""} {
    read_sdf $sdf
}
if {$parasitics ne ""} {
    source $parasitics
}

# ANNOTATION
# an *RC on a pin of another net is dropped without a warning, so every driver read must be whole
if {$spef ne "" || $parasitics ne ""} {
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
    foreach property {arrival_max_rise arrival_max_fall arrival_min_rise arrival_min_fall slew_max_rise slew_max_fall} {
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
