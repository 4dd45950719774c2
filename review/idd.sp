posnull supply current at the operating point, gain 10, offset loop closed

* the amplifier built from its cells as in spice/posnull.spice and spice/core.spice,
* with ammeters in the steering lines so that the fold current is read at integ's ports
.subckt posnull_idd VDD VSS INP REF OUT IBIAS G10 G50 SEN VC VM
xbias VDD VSS IBIAS PB PCAS NCAS VM bias
xibuf VDD VSS INP INN DP DN A B ibuf
xcmp VDD VSS INP INN VC SH SL PB cmp
xinteg VDD VSS VC VM AI BI SEN PB IBIAS integ
vfold AI A 0
vsink B BI 0
xtz VDD VSS DP DN Z PCAS NCAS tz
xobuf VDD VSS Z OUT SH SL PB IBIAS obuf
xrnet REF INN T9 T49 OUT VSS rnet
xg10 T9 OUT G10 VDD VSS gsw
xg50 T49 OUT G50 VDD VSS gsw
.ends posnull_idd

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
xamp vdd 0 inp ref out ibias g10 g50 sen vc vm posnull_idd

.control
set num_threads=1
op

* the bias current comes from the same supply, so it is counted
let idd_op_ma = -1000*i(vdd)
let p_op_mw = idd_op_ma*v(vdd)
let vos_mv = 1000*((v(out) - v(ref))/10 - (v(inp) - v(ref)))
let steer_mv = 1000*(v(vc) - v(vm))

* ICP is folded out of integ into A, ICN is sunk from B
let fold_ua = 1e6*i(v.xamp.vfold)
let sink_ua = 1e6*i(v.xamp.vsink)
let split = fold_ua/(fold_ua + sink_ua)
print idd_op_ma p_op_mw vos_mv steer_mv split fold_ua sink_ua
.endc
.end
