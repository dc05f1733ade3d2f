* RC step into ${capacitance}
vin in 0 pwl(0 0 10p 0 20p 1)
r1 in out ${resistance}
c1 out 0 ${capacitance}

.tran 1p 200p

* MEASUREMENTS
.meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=${target} rise=1
.end
