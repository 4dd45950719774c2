posnull supply power once the offset loop has settled, gain 10
.include spice/core.spice
.include spice/posnull.spice

vdd vdd 0 pwl 0 0 1u {vdd}
vinp inp_src 0 pwl 0 0 1u {vdd/2}
rinp inp_src inp 1k
vref ref_src 0 pwl 0 0 1u {vdd/2}
rref ref_src ref 1
ibias vdd ibias pwl 0 0 1u 20u
rbias vdd ibias 10meg
vg10 g10 0 pwl 0 0 1u {vdd}
vg50 g50 0 0
vsen sen 0 pwl 0 0 1u {vdd}
cload out 0 2p
xamp vdd 0 inp ref out ibias g10 g50 sen z_amp posnull

.control
set num_threads=1
save vdd vdd#branch
tran 10n 40u 0 20n
* the bias current comes from the same supply, so it is counted
meas tran idd avg vdd#branch from=30u to=40u
meas tran vsupply avg v(vdd) from=30u to=40u
let idd_ma = -1000*idd
let p_mw = idd_ma*vsupply
print p_mw idd_ma
.endc
.end
