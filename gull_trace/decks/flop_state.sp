* ${cell} settled in ${state}, its node voltages for the operating point
.include ${models}
.include ${cell_netlist}
.temp ${temp}
.options method=gear reltol=1e-4 abstol=1e-11 chgtol=1e-16 noinit klu

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* STIMULUS
* a preamble pulse stores the state's value, then the inputs take their levels
${sources}
${initial_conditions}

* DEVICE UNDER TEST
xdut ${ports} ${cell}
${output_loads}

.tran ${t_step} ${t_end} 0 ${t_max_step} uic

* MEASUREMENTS
${measurements}
.end
