* DHLx1 setup sweep, D rises with its 50% point ${offset} before the falling CLK edge at 1 ns
.include ${models}
.include ${cell_netlist}
.temp 25
.options method=gear reltol=1e-4 abstol=1e-11 chgtol=1e-16 noinit klu

* SUPPLIES
vdd vdd 0 0.7
vss vss 0 0

* STIMULUS
* a CLK pulse at 100 ps stores D low, CLK opens at 500 ps and closes at 1 ns; every edge is 20 ps from 10 to
* 90%, 25 ps rail to rail
vclk clk 0 pwl(0 0 87.5p 0 112.5p 0.7 287.5p 0.7 312.5p 0 487.5p 0 512.5p 0.7 987.5p 0.7 1012.5p 0)
vd d 0 pwl(0 0 ${d_start} 0 ${d_end} 0.7)

* DEVICE UNDER TEST
xdut vss vdd clk d q DHLx1_ASAP7_75t_R
cload q 0 0.72f
.ic v(q)=0

.tran 0.5p 1.5n 0 0.5p uic

* MEASUREMENTS
.meas tran crossing when v(q)=0.35 cross=last
.meas tran final find v(q) at=1.45n
.end
