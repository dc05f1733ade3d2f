* coupled rc net, ideal steps on the roots
${network}

* SOURCES
${sources}

.options reltol=${reltol}
.tran ${t_step} ${t_stop}

* OUTPUT
* every node voltage at every time point, 16 digits
.control
set wr_singlescale
set wr_vecnames
option numdgt=15
run
wrdata tran.data ${outputs}
.endc
.end
