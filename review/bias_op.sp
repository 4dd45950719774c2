posnull bias cell alone, branch currents and bias lines at the operating point

vdd vdd 0 {vdd}
ibias vdd ibias 20u
rbias vdd ibias 10meg
xbias vdd 0 ibias pb pcas ncas vm bias

.control
set num_threads=1
op

* the bias current comes from the same supply, so it is counted
let idd_ua = -1e6*i(vdd)

* currents into the PB, NCAS, PCAS and VM diodes
let pb_ua = 1e6*@n.xbias.xmn1.nsg13_hv_nmos[ids]
let ncas_ua = 1e6*@n.xbias.xmp2.nsg13_hv_pmos[ids]
let pcas_ua = 1e6*@n.xbias.xmn3.nsg13_hv_nmos[ids]
let vm_ua = 1e6*@n.xbias.xmp4.nsg13_hv_pmos[ids]

* PMOS lines are given below VDD
let nb_v = v(ibias)
let pb_v = v(vdd) - v(pb)
let ncas_v = v(ncas)
let pcas_v = v(vdd) - v(pcas)
let vm_v = v(vm)
print idd_ua pb_ua ncas_ua pcas_ua vm_ua nb_v pb_v ncas_v pcas_v vm_v
.endc
.end
