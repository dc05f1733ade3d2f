* coupled rc net, ac transfer from one driven root
${network}

* SOURCES
${sources}

.ac dec ${points} ${f_start} ${f_stop}

* OUTPUT
* every node voltage and the driven source's current, 16 digits
.control
set wr_singlescale
set wr_vecnames
option numdgt=15
run
wrdata ac.data ${outputs}
.endc
.end
