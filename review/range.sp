posnull servo correction range, loop broken at VC and VC - VM swept, gain 10

* the amplifier built from its cells as in spice/posnull.spice and spice/core.spice,
* with the steering input VC driven from outside and the comparison pair left on its own output
.subckt posnull_range VDD VSS INP INN REF OUT IBIAS G10 G50 SEN VC VM
xbias VDD VSS IBIAS PB PCAS NCAS VM bias
xibuf VDD VSS INP INN DP DN A B ibuf
xcmp VDD VSS INP INN VCMP SH SL PB cmp
xinteg VDD VSS VC VM A B SEN PB IBIAS integ
xtz VDD VSS DP DN Z PCAS NCAS tz
xobuf VDD VSS Z OUT SH SL PB IBIAS obuf
xrnet REF INN T9 T49 OUT VSS rnet
xg10 T9 OUT G10 VDD VSS gsw
xg50 T49 OUT G50 VDD VSS gsw
.ends posnull_range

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
vsteer vc vm 0
xamp vdd 0 inp inn ref out ibias g10 g50 sen vc vm posnull_range

.control
set num_threads=1
save inn inp vc vm vdd#branch
+ @n.xamp.xinteg.xms1.nsg13_hv_nmos[ids] @n.xamp.xinteg.xms2.nsg13_hv_nmos[ids]
+ @n.xamp.xibuf.xmn1.nsg13_hv_nmos[gm] @n.xamp.xibuf.xmp2.nsg13_hv_pmos[gm]
dc vsteer -0.6 0.6 0.005

let steer_mv = 1000*(v(vc) - v(vm))
let offset_mv = 1000*(v(inn) - v(inp))
let split = @n.xamp.xinteg.xms1.nsg13_hv_nmos[ids]/(@n.xamp.xinteg.xms1.nsg13_hv_nmos[ids] + @n.xamp.xinteg.xms2.nsg13_hv_nmos[ids])
* Rinv is taken as 1/(gm1 + gm2) of the class-AB pair, whose bulks sit on INN
let rinv = 1/(@n.xamp.xibuf.xmn1.nsg13_hv_nmos[gm] + @n.xamp.xibuf.xmp2.nsg13_hv_pmos[gm])
let idd_ma = -1000*vdd#branch

* ends of the sweep, read by index
let last = length(offset_mv) - 1
let low_steer_mv = steer_mv[0]
let high_steer_mv = steer_mv[last]
let low_mv = offset_mv[0]
let high_mv = offset_mv[last]
let split_low = split[0]
let split_high = split[last]
let rinv_low_ohm = rinv[0]
let rinv_high_ohm = rinv[last]
let idd_low_ma = idd_ma[0]
let idd_high_ma = idd_ma[last]
print low_steer_mv high_steer_mv low_mv high_mv split_low split_high rinv_low_ohm rinv_high_ohm idd_low_ma idd_high_ma

* raw offset with no correction
meas dc raw_mv find offset_mv when steer_mv=0
meas dc rinv_raw_ohm find rinv when steer_mv=0
meas dc idd_raw_ma find idd_ma when steer_mv=0
let range_mv = high_mv - low_mv
let down_mv = low_mv - raw_mv
let up_mv = high_mv - raw_mv
print raw_mv rinv_raw_ohm idd_raw_ma range_mv down_mv up_mv

* the null exists only when INN - INP changes sign over the sweep, so the measures run only then
if low_mv*high_mv lt 0
  meas dc null_mv find steer_mv when offset_mv=0
  meas dc split_null find split when offset_mv=0
  meas dc rinv_null_ohm find rinv when offset_mv=0
  meas dc idd_null_ma find idd_ma when offset_mv=0
  let null_inside = 1
  print null_inside null_mv split_null rinv_null_ohm idd_null_ma
else
  let null_inside = 0
  print null_inside
  echo "note: INN - INP keeps one sign over the sweep, so the raw offset lies outside the correction range"
end
.endc
.end
