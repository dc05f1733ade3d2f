* RC with an instance of a subcircuit that is never defined
vin in 0 pwl(0 0 10p 0 20p 1)
x1 in out nosuchsub
c1 out 0 ${capacitance}

.tran 1p 200p

* MEASUREMENTS
.meas tran top max v(out)
.end
