posnull Z mirror poles, tz driven by AC currents into DP and DN with Z held at vdd/2
.include spice/core.spice
.include spice/posnull.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
rbias vdd ibias 10meg
xbias vdd 0 ibias pb pcas ncas vm bias

* amplifier at gain 10, only to read the currents of M1 and M2
vinp inp_src 0 {vdd/2}
rinp inp_src inp 1k
vref ref_src 0 {vdd/2}
rref ref_src ref 1
ibiasa vdd ibiasa 20u
rbiasa vdd ibiasa 10meg
vg10 g10 0 {vdd}
vg50 g50 0 0
vsen sen 0 {vdd}
cload out 0 2p
xamp vdd 0 inp ref out ibiasa g10 g50 sen z_amp posnull

* PMOS mirror: AC current out of DP, DN fed with DC only
idp dp 0 dc 105u ac 1
idn vdd dn dc 105u
vzp zp 0 {vdd/2}
xtzp vdd 0 dp dn zp pcas ncas tz

* NMOS mirror: AC current into DN, DP fed with DC only
idp2 dp2 0 dc 105u
idn2 vdd dn2 dc 105u ac 1
vzn zn 0 {vdd/2}
xtzn vdd 0 dp2 dn2 zn pcas ncas tz

.control
set num_threads=1
save vzp#branch vzn#branch v(dp) v(dn)
+ @n.xamp.xcore.xibuf.xmn1.nsg13_hv_nmos[ids] @n.xamp.xcore.xibuf.xmp2.nsg13_hv_pmos[ids]
op
let i1_ua = 1e6*@n.xamp.xcore.xibuf.xmn1.nsg13_hv_nmos[ids]
let i2_ua = 1e6*@n.xamp.xcore.xibuf.xmp2.nsg13_hv_pmos[ids]
print i1_ua i2_ua

* the mirror inputs take the currents of the amplifier at this corner
let i1 = i1_ua*1e-6
let i2 = i2_ua*1e-6
set i1 = $&i1
set i2 = $&i2
alter idp dc = $i1
alter idp2 dc = $i1
alter idn dc = $i2
alter idn2 dc = $i2
op
let vdp_v = v(dp)
let vdn_v = v(dn)
print vdp_v vdn_v

ac dec 40 1k 10g
let gp_db = db(vzp#branch)
let gn_db = db(vzn#branch)
meas ac gp_ref_db find gp_db at=1k
meas ac gn_ref_db find gn_db at=1k
let gp_corner_db = gp_ref_db - 3
let gn_corner_db = gn_ref_db - 3
meas ac fp when gp_db=gp_corner_db fall=1
meas ac fn when gn_db=gn_corner_db fall=1
meas ac gp_max_db max gp_db
meas ac gn_max_db max gn_db
let pmos_pole_mhz = fp/1e6
let nmos_pole_mhz = fn/1e6
let pmos_peak_db = gp_max_db - gp_ref_db
let nmos_peak_db = gn_max_db - gn_ref_db
print gp_ref_db gn_ref_db pmos_pole_mhz nmos_pole_mhz pmos_peak_db nmos_peak_db
.endc
.end
