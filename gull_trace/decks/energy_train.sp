* ${cell} ${related} to ${pin}, train of ${cycles} input pulses
.include ${models}
.include ${cell_netlist}
.temp ${temp}
.options reltol=1e-4 chgtol=1e-16 noinit

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* SIDE INPUTS
${side_sources}

* STIMULUS
vin ${related_node} 0 pulse(0 ${vdd} ${t_delay} ${t_edge} ${t_edge} ${t_flat} ${t_period})

* DEVICE UNDER TEST
xdut ${ports} ${cell}
cload ${pin_node} 0 ${load}

* the trapezoidal rule is kept here, not Gear as in the arc deck, so an integration error shows as a mismatch
.tran ${t_step} ${t_stop} 0 ${t_step}

* MEASUREMENTS
.meas tran supply integ i(vdd) from=${t_from} to=${t_stop}
.meas tran output_before_rise find v(${pin_node}) at=${t_from}
.meas tran output_before_fall find v(${pin_node}) at=${t_turn}
.end
