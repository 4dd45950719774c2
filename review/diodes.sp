posnull mirror diodes and Rinv at the operating point, gain 10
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
xamp vdd 0 inp ref out ibias g10 g50 sen z_amp posnull

.control
set num_threads=1
op
let i1_ua = 1e6*@n.xamp.xcore.xibuf.xmn1.nsg13_hv_nmos[ids]
let i2_ua = 1e6*@n.xamp.xcore.xibuf.xmp2.nsg13_hv_pmos[ids]
let rinv_ohm = 1/(@n.xamp.xcore.xibuf.xmn1.nsg13_hv_nmos[gm] + @n.xamp.xcore.xibuf.xmp2.nsg13_hv_pmos[gm])
let dn_v = v(xamp.dn)
let dp_v = v(vdd) - v(xamp.dp)
print i1_ua i2_ua rinv_ohm dn_v dp_v
.endc
.end
