* ${cell} ${related} to ${pin}, two input edges
.include ${models}
.include ${cell_netlist}
.temp ${temp}
.options method=gear reltol=1e-4 abstol=1e-11 chgtol=1e-16 noinit klu

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* SIDE INPUTS
${side_sources}

* STIMULUS
vin ${related_node} 0 pwl(0 ${v_start} ${t_first} ${v_start} ${t_first_end} ${v_end} ${t_second} ${v_end} ${t_second_end} ${v_start})

* DEVICE UNDER TEST
xdut ${ports} ${cell}
cload ${pin_node} 0 ${load}

.tran ${t_step} ${t_end} 0 ${t_max_step}

* MEASUREMENTS
.meas tran delay_first trig v(${related_node}) val=${v_mid} ${in_first}=1 targ v(${pin_node}) val=${v_mid} ${out_first}=1
.meas tran slew_first trig v(${pin_node}) val=${first_from} ${out_first}=1 targ v(${pin_node}) val=${first_to} ${out_first}=1
.meas tran delay_second trig v(${related_node}) val=${v_mid} ${in_second}=1 targ v(${pin_node}) val=${v_mid} ${out_second}=1
.meas tran slew_second trig v(${pin_node}) val=${second_from} ${out_second}=1 targ v(${pin_node}) val=${second_to} ${out_second}=1
.meas tran supply_first integ i(vdd) from=${t_first} to=${t_second}
.meas tran supply_second integ i(vdd) from=${t_second} to=${t_stop}
.end
