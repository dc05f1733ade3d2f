proc json_string {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n \r \\r \t \\t] $text]\""
}

proc write_object {path entries} {
    set file [open $path w]
    puts $file "{\n[join $entries ",\n"]\n}"
    close $file
}

# ANNOTATION
# an *RC on a pin of another net is dropped without a warning, so every driver read must be whole
proc check_annotation {} {
    sta::redirect_string_begin
    report_parasitic_annotation
    set annotation [sta::redirect_string_end]
    if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
        error "parasitics do not cover every load: $annotation"
    }
}

# ARRIVALS
# get_property crashes OpenSTA 3.1.0 when it is the first to update timing after read_spef, so timing is found first
proc write_arrivals {pins properties result} {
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
        lappend entries "  [json_string $pin]: {[join $fields {, }]}"
    }
    write_object $result $entries
}

# REDUCED MODELS
proc pi_models {pin} {
    set models {}
    foreach edge {rise fall} {
        foreach analysis {max min} {
            set values {}
            foreach value [sta::find_pi_elmore $pin $edge $analysis] {
                lappend values [expr {[string is double -strict $value] ? $value : "null"}]
            }
            lappend models "\"$edge $analysis\": \[[join $values {, }]\]"
        }
    }
    return "{[join $models {, }]}"
}

proc dcalc_reports {args} {
    set reports {}
    foreach analysis {max min} {
        sta::redirect_string_begin
        report_dcalc {*}$args -$analysis
        lappend reports "\"$analysis\": [json_string [sta::redirect_string_end]]"
    }
    return "{[join $reports {, }]}"
}
