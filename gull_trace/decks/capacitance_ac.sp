* ${cell} ${related} pin capacitance, low-frequency AC at DC bias points
.include ${models}
.include ${cell_netlist}
.temp ${temp}

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* BIAS POINTS
${points}

* ngspice rejects a measure at either end of a sweep, so three frequencies are run and the middle one is read
.ac lin 3 ${f_low} ${f_high}

* ngspice cannot save vi() for a measure and drops an AC run with nothing saved, so every vector is kept
.save all

* MEASUREMENTS
${measurements}
.end
