* ${cell} ${related} ${edge}, driven by ${driver} through a charge meter
.include ${models}
.include ${cells}
.temp ${temp}
.options method=gear reltol=1e-4 abstol=1e-11 chgtol=1e-16 noinit ${solver}

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* STIMULUS
* the driver's input as vin, which is the pin's wave inverted; side inputs at their levels
${sources}
${initial_conditions}

* DRIVER
xdriver ${driver_ports} ${driver}

* CHARGE METER
* The pin's current is integrated on a capacitor of the circuit, as in the pin-capacitance deck. One volt on
* the meter is one fC, positive into the pin.
vmeter drive ${related_node} 0
fmeter 0 charge vmeter 1
cmeter charge 0 1f
.ic v(charge)=0

* DEVICE UNDER TEST
xdut ${ports} ${cell}
${output_loads}

.tran ${t_step} ${t_stop} 0 ${t_max_step} ${tran_flags}

* MEASUREMENTS
${measures}
.end
