posnull power-up at gain 100 from a discharged integrator, absolute offset
.include spice/core.spice
.include spice/posnull.spice

* supply, inputs and logic ramp together over 1 us
vdd vdd 0 pwl 0 0 1u {vdd}
vinp inp_src 0 pwl 0 0 1u {vdd/2}
rinp inp_src inp 1k
vref ref_src 0 pwl 0 0 1u {vdd/2}
rref ref_src ref 1
ibias vdd ibias pwl 0 0 1u 20u
rbias vdd ibias 10meg
vg10 g10 0 0
vg50 g50 0 0
vsen sen 0 pwl 0 0 1u {vdd}
cload out 0 2p
xamp vdd 0 inp ref out ibias g10 g50 sen z_amp posnull

.control
set num_threads=1
save out ref inp
tran 10n 60u 0 20n
let vos = 1000*((v(out)-v(ref))/100 - (v(inp)-v(ref)))
meas tran vos_4 find vos at=4u
meas tran vos_10 find vos at=10u
meas tran vos_20 find vos at=20u
meas tran vos_final avg vos from=55u to=60u
let err_mv = vos_20 - vos_final
let err_4_mv = vos_4 - vos_final
let err_10_mv = vos_10 - vos_final
print vos_20 vos_final err_mv err_4_mv err_10_mv
.endc
.end
