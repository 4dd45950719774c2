posnull headroom and conductance of the fast path, gain 10, servo closed, REF and INP at vdd/2 + cm
.include spice/core.spice
.include spice/posnull.spice
.param cm=0

vdd vdd 0 {vdd}
vg10 g10 0 {vdd}
vg50 g50 0 0
vsen sen 0 {vdd}
vinp inp_src 0 {vdd/2+cm}
rinp inp_src inp 1k
vref ref_src 0 {vdd/2+cm}
rref ref_src ref 1
ibias vdd ibias 20u
rbias vdd ibias 10meg
cload out 0 2p
xamp vdd 0 inp ref out ibias g10 g50 sen z_amp posnull

.control
set num_threads=1
op
let node_a = v(xamp.xcore.a)
let node_b = v(xamp.xcore.b)
let node_dp = v(xamp.dp)
let node_dn = v(xamp.dn)
print node_a node_b node_dp node_dn

* vsat is the model's Vds - Vdsat, positive in saturation for either polarity; g is gds over gm
let mp3_vsat_mv = 1000*@n.xamp.xcore.xibuf.xmp3.nsg13_hv_pmos[vsat]
let mp3_gds_gm = @n.xamp.xcore.xibuf.xmp3.nsg13_hv_pmos[gds]/@n.xamp.xcore.xibuf.xmp3.nsg13_hv_pmos[gm]
let mn1_vsat_mv = 1000*@n.xamp.xcore.xibuf.xmn1.nsg13_hv_nmos[vsat]
let mn1_gds_gm = @n.xamp.xcore.xibuf.xmn1.nsg13_hv_nmos[gds]/@n.xamp.xcore.xibuf.xmn1.nsg13_hv_nmos[gm]
let mn4_vsat_mv = 1000*@n.xamp.xcore.xibuf.xmn4.nsg13_hv_nmos[vsat]
let mn4_gds_gm = @n.xamp.xcore.xibuf.xmn4.nsg13_hv_nmos[gds]/@n.xamp.xcore.xibuf.xmn4.nsg13_hv_nmos[gm]
let mp2_vsat_mv = 1000*@n.xamp.xcore.xibuf.xmp2.nsg13_hv_pmos[vsat]
let mp2_gds_gm = @n.xamp.xcore.xibuf.xmp2.nsg13_hv_pmos[gds]/@n.xamp.xcore.xibuf.xmp2.nsg13_hv_pmos[gm]
let ms1_vsat_mv = 1000*@n.xamp.xcore.xinteg.xms1.nsg13_hv_nmos[vsat]
let ms1_gds_gm = @n.xamp.xcore.xinteg.xms1.nsg13_hv_nmos[gds]/@n.xamp.xcore.xinteg.xms1.nsg13_hv_nmos[gm]
let ms2_vsat_mv = 1000*@n.xamp.xcore.xinteg.xms2.nsg13_hv_nmos[vsat]
let ms2_gds_gm = @n.xamp.xcore.xinteg.xms2.nsg13_hv_nmos[gds]/@n.xamp.xcore.xinteg.xms2.nsg13_hv_nmos[gm]
let mt_vsat_mv = 1000*@n.xamp.xcore.xinteg.xmt.nsg13_hv_nmos[vsat]
let mt_gds_gm = @n.xamp.xcore.xinteg.xmt.nsg13_hv_nmos[gds]/@n.xamp.xcore.xinteg.xmt.nsg13_hv_nmos[gm]
let mpfo_vsat_mv = 1000*@n.xamp.xcore.xinteg.xmpfo.nsg13_hv_pmos[vsat]
let mpfo_gds_gm = @n.xamp.xcore.xinteg.xmpfo.nsg13_hv_pmos[gds]/@n.xamp.xcore.xinteg.xmpfo.nsg13_hv_pmos[gm]
let mpca_vsat_mv = 1000*@n.xamp.xcore.xinteg.xmpca.nsg13_hv_pmos[vsat]
let mpca_gds_gm = @n.xamp.xcore.xinteg.xmpca.nsg13_hv_pmos[gds]/@n.xamp.xcore.xinteg.xmpca.nsg13_hv_pmos[gm]
let mngo_vsat_mv = 1000*@n.xamp.xcore.xinteg.xmngo.nsg13_hv_nmos[vsat]
let mngo_gds_gm = @n.xamp.xcore.xinteg.xmngo.nsg13_hv_nmos[gds]/@n.xamp.xcore.xinteg.xmngo.nsg13_hv_nmos[gm]
let mncb_vsat_mv = 1000*@n.xamp.xcore.xinteg.xmncb.nsg13_hv_nmos[vsat]
let mncb_gds_gm = @n.xamp.xcore.xinteg.xmncb.nsg13_hv_nmos[gds]/@n.xamp.xcore.xinteg.xmncb.nsg13_hv_nmos[gm]
let mpd_vsat_mv = 1000*@n.xamp.xtz.xmpd.nsg13_hv_pmos[vsat]
let mpd_gds_gm = @n.xamp.xtz.xmpd.nsg13_hv_pmos[gds]/@n.xamp.xtz.xmpd.nsg13_hv_pmos[gm]
let mnd_vsat_mv = 1000*@n.xamp.xtz.xmnd.nsg13_hv_nmos[vsat]
let mnd_gds_gm = @n.xamp.xtz.xmnd.nsg13_hv_nmos[gds]/@n.xamp.xtz.xmnd.nsg13_hv_nmos[gm]
print mp3_vsat_mv mn1_vsat_mv mn4_vsat_mv mp2_vsat_mv ms1_vsat_mv ms2_vsat_mv mt_vsat_mv mpfo_vsat_mv mpca_vsat_mv mngo_vsat_mv mncb_vsat_mv mpd_vsat_mv mnd_vsat_mv
print mp3_gds_gm mn1_gds_gm mn4_gds_gm mp2_gds_gm ms1_gds_gm ms2_gds_gm mt_gds_gm mpfo_gds_gm mpca_gds_gm mngo_gds_gm mncb_gds_gm mpd_gds_gm mnd_gds_gm
let least_vsat_mv = min(min(min(min(min(min(min(min(min(min(min(min(mp3_vsat_mv, mn1_vsat_mv), mn4_vsat_mv), mp2_vsat_mv), ms1_vsat_mv), ms2_vsat_mv), mt_vsat_mv), mpfo_vsat_mv), mpca_vsat_mv), mngo_vsat_mv), mncb_vsat_mv), mpd_vsat_mv), mnd_vsat_mv)
print least_vsat_mv
.endc
.end
