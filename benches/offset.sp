posnull offset at the operating point, gain 10
.include spice/core.spice
.include spice/posnull.spice

vdd vdd 0 {vdd}
vinp inp_src 0 {vdd/2}
rinp inp_src inp 1k
vref ref_src 0 {vdd/2}
rref ref_src ref 1
ibias vdd ibias 20u
rbias vdd ibias 10meg
vg10 g10 0 {vdd}
vg50 g50 0 0
vsen sen 0 {vdd}
cload out 0 2p
xamp vdd 0 inp ref out ibias g10 g50 sen posnull

.control
set num_threads=1
op
let vos_mv = 1000*((v(out)-v(ref))/10 - (v(inp)-v(ref)))
* steering input and the level-shifter IR drops give the split
let steer_mv = 1000*(v(xamp.xcore.vc) - v(xamp.vm))
let drop_a_mv = 1000*(v(xamp.xcore.a) - v(xamp.xcore.xibuf.sa))
let drop_b_mv = 1000*(v(xamp.xcore.xibuf.sb) - v(xamp.xcore.b))
let split = drop_a_mv/(drop_a_mv + drop_b_mv)
print vos_mv steer_mv drop_a_mv drop_b_mv split
.endc
.end
