posnull fast path with the servo closed: 40 mV step at gain 10, its size 1 us after the edge against its size at 20 us
.include spice/core.spice
.include spice/posnull.spice

vdd vdd 0 {vdd}
vg10 g10 0 {vdd}
vg50 g50 0 0
vsen sen 0 {vdd}

* 40 mV step centred on REF, 5 ns edge, from a settled operating point
vins ins_src 0 pwl 0 {vdd/2-0.02} 1u {vdd/2-0.02} 1.005u {vdd/2+0.02}
vrefs refs_src 0 {vdd/2}
rins ins_src ins 1k
rrefs refs_src refs 1
ibiass vdd ibiass 20u
rbiass vdd ibiass 10meg
cloads outs 0 2p
xstep vdd 0 ins refs outs ibiass g10 g50 sen z_step posnull

.control
set num_threads=1
save outs refs
* The edge sets the time step; 20 ns at most elsewhere is 50 points in the first microsecond
* after it, where the tail is read.
tran 2n 21.2u 0 20n
let dout = v(outs) - v(refs)
meas tran out_before find dout at=0.99u
meas tran out_1us find dout at=2.005u
meas tran out_20us find dout at=21.005u
let step_1us_pct = 100*((out_1us - out_before)/(out_20us - out_before) - 1)
let step_gain = (out_20us - out_before)/0.04
print step_1us_pct step_gain
.endc
.end
