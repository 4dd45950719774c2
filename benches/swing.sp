posnull output range at gain 10 with the servo closed: DC transfer and incremental gain
.include spice/core.spice
.include spice/posnull.spice

vdd vdd 0 {vdd}
vg10 g10 0 {vdd}
vg50 g50 0 0
vsen sen 0 {vdd}
vmid mid 0 {vdd/2}
vstep inp_src mid 0
rinp inp_src inp 1k
vref ref_src 0 {vdd/2}
rref ref_src ref 1
ibias vdd ibias 20u
rbias vdd ibias 10meg
cload out 0 2p
xamp vdd 0 inp ref out ibias g10 g50 sen z_amp posnull

.control
set num_threads=1
save inp ref out
dc vstep -0.15 0.15 0.001
let din = v(inp) - v(ref)
let dout = v(out) - v(ref)
let gain = deriv(dout)/deriv(din)
let gain_err = abs(gain/10 - 1)

* the range ends where the incremental gain first leaves 1% of 10 on either side of REF
meas dc gain_mid find gain at=0
meas dc edge_lo when gain_err=0.01 cross=last from=-0.15 to=0
meas dc edge_hi when gain_err=0.01 cross=1 from=0 to=0.15
meas dc out_lo_v find dout at=edge_lo
meas dc out_hi_v find dout at=edge_hi
let in_lo_mv = 1000*edge_lo
let in_hi_mv = 1000*edge_hi
print out_lo_v out_hi_v in_lo_mv in_hi_mv gain_mid

set wr_singlescale
set wr_vecnames
wrdata swing_transfer.txt din dout gain
.endc
.end
