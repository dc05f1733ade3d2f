* ${cell} ${related} edges that leave the outputs standing
.include ${models}
.include ${cell_netlist}
.temp ${temp}
.options method=gear reltol=1e-4 abstol=1e-11 chgtol=1e-16 noinit klu

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* STIMULUS
* side inputs, and the related input as vin
${sources}
${initial_conditions}

* DEVICE UNDER TEST
xdut ${ports} ${cell}
${output_loads}

.tran ${t_step} ${t_end} 0 ${t_max_step} ${tran_flags}

* MEASUREMENTS
.meas tran supply_first integ i(vdd) from=${t_first} to=${t_second}
.meas tran supply_second integ i(vdd) from=${t_second} to=${t_stop}
.meas tran output_low min v(${output_node}) from=${t_first} to=${t_stop}
.meas tran output_high max v(${output_node}) from=${t_first} to=${t_stop}
.end
