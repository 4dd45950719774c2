posnull output stage alone, saturation margin of every obuf MOS with OUT from REF - 0.3 V to REF + 0.3 V

vdd vdd 0 {vdd}
ibias vdd ibias 20u
rbias vdd ibias 10meg
xbias vdd 0 ibias pb pcas ncas vm bias

* Z swept around vdd/2 by vz
vzmid zmid 0 {vdd/2}
vz z zmid 0
xobuf vdd 0 z out sh sl pb ibias obuf

* load as at gain 10. INN is left to the network: in the amplifier it follows
* REF + (OUT - REF)/10, which draws the same current from OUT as the open string.
vref ref_src 0 {vdd/2}
rref ref_src ref 1
vg10 g10 0 {vdd}
vg50 g50 0 0
cload out 0 2p
xrnet ref inn t9 t49 out 0 rnet
xg10 t9 out g10 vdd 0 gsw
xg50 t49 out g50 vdd 0 gsw

.control
set num_threads=1
save out ref
+ @n.xobuf.xmp5s.nsg13_hv_pmos[vsat] @n.xobuf.xmp5.nsg13_hv_pmos[vsat]
+ @n.xobuf.xmn6.nsg13_hv_nmos[vsat] @n.xobuf.xmn6s.nsg13_hv_nmos[vsat]
+ @n.xobuf.xmn7.nsg13_hv_nmos[vsat] @n.xobuf.xmp8.nsg13_hv_pmos[vsat]
dc vz -1.2 1.2 0.002

let out_mv = 1000*(v(out) - v(ref))
let out_low_mv = vecmin(out_mv)
let out_high_mv = vecmax(out_mv)
print out_low_mv out_high_mv

* vsat is the model's own Vds - Vdsat, positive in saturation for either polarity.
* Points outside the window are lifted by 100 V so that vecmin ignores them.
if out_low_mv gt -300 or out_high_mv lt 300
  echo "Error: the Z sweep does not move OUT over REF -/+ 0.3 V"
else
  let outside = 1e5*(abs(out_mv) gt 300)
  let mp5s_margin_mv = vecmin(1000*@n.xobuf.xmp5s.nsg13_hv_pmos[vsat] + outside)
  let mp5_margin_mv = vecmin(1000*@n.xobuf.xmp5.nsg13_hv_pmos[vsat] + outside)
  let mn6_margin_mv = vecmin(1000*@n.xobuf.xmn6.nsg13_hv_nmos[vsat] + outside)
  let mn6s_margin_mv = vecmin(1000*@n.xobuf.xmn6s.nsg13_hv_nmos[vsat] + outside)
  let mn7_margin_mv = vecmin(1000*@n.xobuf.xmn7.nsg13_hv_nmos[vsat] + outside)
  let mp8_margin_mv = vecmin(1000*@n.xobuf.xmp8.nsg13_hv_pmos[vsat] + outside)
  print mp5s_margin_mv mp5_margin_mv mn6_margin_mv mn6s_margin_mv mn7_margin_mv mp8_margin_mv
end
.endc
.end
