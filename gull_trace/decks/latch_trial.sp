* ${cell} ${trial} trial: does the latch close on ${value} with its output following the data edge
.include ${models}
.include ${cell_netlist}
.temp ${temp}
.options method=gear reltol=1e-4 abstol=1e-11 chgtol=1e-16 noinit klu

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* STIMULUS
* a preamble pulse stores the other value first, then the clock opens
${sources}
${initial_conditions}

* DEVICE UNDER TEST
xdut ${ports} ${cell}
cload ${pin_node} 0 ${load}

.tran ${t_step} ${t_end} 0 ${t_max_step} uic

* MEASUREMENTS
* no crossing at all is an outcome of the trial, not a failed run
.meas tran first when v(${pin_node})=${v_mid} cross=1 td=${t_capture}
.meas tran last when v(${pin_node})=${v_mid} cross=last
.meas tran final find v(${pin_node}) at=${t_stop}
.meas tran lowest min v(${pin_node}) from=${t_watch} to=${t_stop}
.meas tran highest max v(${pin_node}) from=${t_watch} to=${t_stop}
.end
