failed measure test
vdd vdd 0 {vdd}
r1 vdd 0 1k
.control
set num_threads=1
op
let x = 5
meas op y find v(vdd) at=1
print x
.endc
.end
