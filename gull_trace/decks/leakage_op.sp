* ${cell} leakage at the operating point, ${state}
.include ${models}
.include ${cell_netlist}
.temp ${temp}
.options ${options}

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* INPUT STATE
${sources}

* DEVICE UNDER TEST
xdut ${ports} ${cell}

* STORED STATE
${nodesets}

* OPERATING POINT
* ngspice takes no .meas on an .op, so the operating point is a DC sweep of one point. A find at that
* point is refused as out of interval, so each measure takes its max.
.dc vdd ${vdd} ${vdd} 1

* MEASUREMENTS
* The VDD branch current is rounded in steps of 2^-42 A (0.23 pA), so the supply current is summed from
* the return through VSS and the input sources instead. KCL makes them equal, and they are not rounded so coarsely.
.meas dc ground max i(vss)
${measurements}
.end
