* meas_failed: an op-only run asks for a .meas that needs tran; ngspice reports it failed
V1 a 0 1
R1 a 0 14.8k
.control
op
let r = 1/abs(i(v1))
print r
meas op foo find v(a)
.endc
.end
