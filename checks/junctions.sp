posnull junction capacitance of the buffer followers at the operating point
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
* the kit computes the areas from w and ng when as and ad are 0
let m1_cjd_ff = 1e15*@n.xamp.xcore.xibuf.xmn1.nsg13_hv_nmos[cjd]
let m1_ad_um2 = 1e12*@n.xamp.xcore.xibuf.xmn1.nsg13_hv_nmos[ad]
let m2_cjd_ff = 1e15*@n.xamp.xcore.xibuf.xmp2.nsg13_hv_pmos[cjd]
let m2_ad_um2 = 1e12*@n.xamp.xcore.xibuf.xmp2.nsg13_hv_pmos[ad]
print m1_cjd_ff m1_ad_um2 m2_cjd_ff m2_ad_um2
.endc
.end
