* ${cell} ${trial} trial: does the clock edge at ${t_clock} capture ${value}
.include ${models}
.include ${cell_netlist}
.temp ${temp}
.options method=gear reltol=1e-4 abstol=1e-11 chgtol=1e-16 noinit klu

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* STIMULUS
* a preamble pulse stores the other value first
${sources}
${initial_conditions}

* DEVICE UNDER TEST
xdut ${ports} ${cell}
cload ${pin_node} 0 ${load}

.tran ${t_step} ${t_end} 0 ${t_max_step} uic

* MEASUREMENTS
* no crossing at all is an outcome of the trial, not a failed run
.meas tran crossing when v(${pin_node})=${v_mid} cross=last
.meas tran final find v(${pin_node}) at=${t_stop}
.end
