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
* correction held on the integrator
let steer_mv = 1000*(v(xamp.vc) - v(xamp.vm))
print vos_mv steer_mv
.endc
.end
