posnull headroom and conductance of the fast path at three common-mode levels, gain 10, servo closed
.include spice/core.spice
.include spice/posnull.spice

vdd vdd 0 {vdd}
vg10 g10 0 {vdd}
vg50 g50 0 0
vsen sen 0 {vdd}

* REF and INP at vdd/2 - 0.2 V, vdd/2 and vdd/2 + 0.2 V
vinl inl 0 {vdd/2-0.2}
vrefl refl_src 0 {vdd/2-0.2}
rrefl refl_src refl 1
ibiasl vdd ibiasl 20u
rbiasl vdd ibiasl 10meg
cloadl outl 0 2p
xlow vdd 0 inl refl outl ibiasl g10 g50 sen posnull

vinm inm 0 {vdd/2}
vrefm refm_src 0 {vdd/2}
rrefm refm_src refm 1
ibiasm vdd ibiasm 20u
rbiasm vdd ibiasm 10meg
cloadm outm 0 2p
xmid vdd 0 inm refm outm ibiasm g10 g50 sen posnull

vinh inh 0 {vdd/2+0.2}
vrefh refh_src 0 {vdd/2+0.2}
rrefh refh_src refh 1
ibiash vdd ibiash 20u
rbiash vdd ibiash 10meg
cloadh outh 0 2p
xhigh vdd 0 inh refh outh ibiash g10 g50 sen posnull

.control
set num_threads=1
op
* vsat is the model's Vds - Vdsat, positive in saturation for either polarity
foreach amp xlow xmid xhigh
  echo "amplifier $amp"
  let node_a = v($amp.xcore.a)
  let node_b = v($amp.xcore.b)
  let node_tl = v($amp.xcore.xinteg.tl)
  let node_dp = v($amp.dp)
  let node_dn = v($amp.dn)
  let node_inn = v($amp.inn)
  print node_a node_b node_tl node_dp node_dn node_inn
  foreach dev xcore.xibuf.xmp3s.nsg13_hv_pmos xcore.xibuf.xmp3.nsg13_hv_pmos xcore.xibuf.xmn1.nsg13_hv_nmos xcore.xibuf.xmn4.nsg13_hv_nmos xcore.xibuf.xmn4s.nsg13_hv_nmos xcore.xibuf.xmp2.nsg13_hv_pmos xcore.xinteg.xms1.nsg13_hv_nmos xcore.xinteg.xms2.nsg13_hv_nmos xcore.xinteg.xmt.nsg13_hv_nmos xcore.xinteg.xmpf.nsg13_hv_pmos xcore.xinteg.xmpfo.nsg13_hv_pmos xtz.xmpd.nsg13_hv_pmos xtz.xmnd.nsg13_hv_nmos
    let margin_mv = 1000*@n.$amp.$dev[vsat]
    let ids_ua = 1e6*abs(@n.$amp.$dev[ids])
    let gm_us = 1e6*@n.$amp.$dev[gm]
    let gds_us = 1e6*@n.$amp.$dev[gds]
    let gds_gm = gds_us/gm_us
    echo "$dev" "$&margin_mv" "$&ids_ua" "$&gm_us" "$&gds_us" "$&gds_gm"
  end
end
.endc
.end
