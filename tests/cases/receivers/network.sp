* receiver network, C1 ${c1} at the pin and C2 ${c2} behind ${r_r}, driven by a ramp through ${r_drive}
.options method=gear reltol=1e-4 abstol=1e-11 chgtol=1e-16

* STIMULUS
vin in 0 pwl(0 0 ${t_start} 0 ${t_end} ${vdd})
rdrive in drive ${r_drive}

* CHARGE METER
vmeter drive pin 0
fmeter 0 charge vmeter 1
cmeter charge 0 1f
.ic v(charge)=0

* NETWORK
cnear pin 0 ${c1}
rr pin far ${r_r}
cfar far 0 ${c2}

.tran ${t_step} ${t_stop} 0 ${t_step}

* MEASUREMENTS
${measures}
.end
