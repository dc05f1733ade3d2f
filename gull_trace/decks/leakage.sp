* ${cell} leakage, input states held in turn
.include ${models}
.include ${cell_netlist}
.temp ${temp}
.options method=gear reltol=1e-4 abstol=1e-11 noinit

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* STIMULUS
${sources}
${initial_conditions}

* DEVICE UNDER TEST
xdut ${ports} ${cell}
${output_loads}

.tran ${t_step} ${t_stop} 0 ${t_max_step} ${tran_flags}

* MEASUREMENTS
${measurements}
.end
