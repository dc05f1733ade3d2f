* two sources driving one node, so no operating point exists
v1 out 0 1
v2 out 0 ${second}
r1 out 0 1k

.tran 1p 200p

* MEASUREMENTS
.meas tran top max v(out)
.end
