posnull supply current at the operating point, gain 10, offset loop closed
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
* the bias current comes from the same supply, so it is counted
let idd_op_ma = -1000*i(vdd)
let p_op_mw = idd_op_ma*v(vdd)
let vos_mv = 1000*((v(out) - v(ref))/10 - (v(inp) - v(ref)))
let steer_mv = 1000*(v(xamp.xcore.vc) - v(xamp.vm))
let ms1 = @n.xamp.xcore.xinteg.xms1.nsg13_hv_nmos[ids]
let ms2 = @n.xamp.xcore.xinteg.xms2.nsg13_hv_nmos[ids]
let split = ms1/(ms1 + ms2)
let fold_ua = 1e6*@n.xamp.xcore.xinteg.xmpfo.nsg13_hv_pmos[ids]
print idd_op_ma p_op_mw vos_mv steer_mv split fold_ua
.endc
.end
