# SET BY THE CALLER
# liberty netlist top clock period result

# DESIGN
read_liberty $liberty
read_verilog $netlist
link_design $top

# CLOCK
create_clock -name $clock -period $period [get_ports $clock]

# WORST REGISTER PATH
set clock_pins [all_registers -clock_pins]
set data_pins [all_registers -data_pins]
report_checks -from $clock_pins -to $data_pins -path_delay max
set ends [find_timing_paths -from $clock_pins -to $data_pins -path_delay max -sort_by_slack]
if {![llength $ends]} {
    error "no path from a register clock pin to a register data pin"
}
set worst [lindex $ends 0]

# ENDS
# with an ideal clock the path starts at the register's output, so the clock pin is taken from its instance
set launch [get_cells -of_objects [get_property $worst startpoint]]
set capture [get_cells -of_objects [get_property $worst endpoint]]
set last [lindex [get_property $worst points] end]
set fields [list \
    startpoint [get_full_name [get_pins -of_objects $launch -filter is_register_clock==1]] \
    endpoint [get_full_name [get_property $worst endpoint]] \
    start_cell [get_property $launch ref_name] \
    end_cell [get_property $capture ref_name] \
    arrival [get_property $last arrival] \
    slack [get_property $worst slack]]
set file [open $result w]
foreach {name value} $fields {
    puts $file "$name $value"
}
close $file
