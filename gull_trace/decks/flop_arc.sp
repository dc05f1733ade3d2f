* ${cell} ${related} to ${pin}, two output edges after a stored value
.include ${models}
.include ${cell_netlist}
.temp ${temp}
.options method=gear reltol=1e-4 abstol=1e-11 chgtol=1e-16 noinit klu

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* STIMULUS
* a preamble pulse stores the first state, then each measured edge moves the output to the other value
${sources}
${initial_conditions}

* DEVICE UNDER TEST
xdut ${ports} ${cell}
cload ${pin_node} 0 ${load}

.tran ${t_step} ${t_stop} 0 ${t_max_step} uic

* MEASUREMENTS
.meas tran delay_first trig v(${related_node}) val=${v_mid} ${in_first}=1 td=${t_first} targ v(${pin_node}) val=${v_mid} ${out_first}=1 td=${t_first}
.meas tran slew_first trig v(${pin_node}) val=${first_from} ${out_first}=1 td=${t_first} targ v(${pin_node}) val=${first_to} ${out_first}=1 td=${t_first}
.meas tran delay_second trig v(${related_node}) val=${v_mid} ${in_second}=1 td=${t_second} targ v(${pin_node}) val=${v_mid} ${out_second}=1 td=${t_second}
.meas tran slew_second trig v(${pin_node}) val=${second_from} ${out_second}=1 td=${t_second} targ v(${pin_node}) val=${second_to} ${out_second}=1 td=${t_second}
.meas tran supply_first integ i(vdd) from=${t_first} to=${t_first_fall}
.meas tran supply_second integ i(vdd) from=${t_second} to=${t_second_fall}
.end
