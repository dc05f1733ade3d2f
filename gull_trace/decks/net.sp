* coupled net ${net}, ${run}
.include ${models}
.include ${cells}
.temp ${temp}
.options method=gear reltol=1e-4 abstol=1e-11 chgtol=1e-16 trtol=${trtol} noinit klu

* SUPPLIES
vdd vdd 0 ${vdd}
vss vss 0 0

* STIMULUS
* each driver input is a ramp placed by its 50% point; a flop driver stores its first value in a preamble
${sources}

* CELLS
* drivers at the roots, the real receiver at every sink, each receiver output into its own load
${cells_placed}

* NETWORK
* every line in symmetric pi sections, couplings as two-node capacitors
${network}

* START
* uic with every net node at its first level; the cells settle before the first measured edge
* the step is left to the truncation-error control under the maximum step
${initial_conditions}
.tran ${t_step} ${t_stop} 0 ${t_max_step} uic

* MEASUREMENTS
${measures}
.end
