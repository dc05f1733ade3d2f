* ${cell} ${related} pin capacitance, two input edges each held until the cell settles
.include ${models}
.include ${cell_netlist}
.temp ${temp}
.options method=gear reltol=1e-4 abstol=1e-11 chgtol=1e-16 noinit ${solver}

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

* CHARGE METER
* The input current is integrated on a capacitor of the circuit, by the simulator's own rule, so the
* charge follows the gate's charge step by step. A quadrature of i(vin) after the run drifts with
* the time step over a long hold. One volt on the meter is one fC.
fmeter 0 charge vin 1
cmeter charge 0 1f
.ic v(charge)=0

.tran ${t_step} ${t_stop} 0 ${t_max_step} ${tran_flags}

* MEASUREMENTS
.meas tran charge_first_start find v(charge) at=${t_first}
.meas tran charge_first_half find v(charge) at=${t_first_half}
.meas tran charge_first_quarter find v(charge) at=${t_first_quarter}
.meas tran charge_first_end find v(charge) at=${t_second}
.meas tran charge_second_start find v(charge) at=${t_second}
.meas tran charge_second_half find v(charge) at=${t_second_half}
.meas tran charge_second_quarter find v(charge) at=${t_second_quarter}
.meas tran charge_second_end find v(charge) at=${t_stop}
.end
