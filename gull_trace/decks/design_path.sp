* mapped-design path ${path}, launch ${launch}
.include ${models}
.include ${cells}
.temp ${temp}
.options method=gear reltol=1e-4 abstol=1e-11 chgtol=1e-16 trtol=${trtol} noinit klu

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* STIMULUS
* one clock for every flop; its first pulse stores the launch flop's first value
${sources}

* PATH CELLS
* side inputs tied to their non-controlling level
${path_cells}

* SIDE RECEIVERS
* every other pin on a path net as its own instance, each output into its own fanout's pin capacitance
${side_cells}

* START
* uic with every path node and side receiver output at its first level
${initial_conditions}
.tran ${t_step} ${t_stop} 0 ${t_max_step} uic

* MEASUREMENTS
* from the launch clock's 50% point to the last crossing of each path node
${measures}
.end
