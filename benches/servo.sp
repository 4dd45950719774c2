posnull offset-loop gain broken at the integrator, gain 10
.include spice/core.spice
.include spice/posnull.spice

* The amplifier as in spice/posnull.spice, with the comparison pair's output (EP on vcmp)
* parted from the integrating node (VC on vsteer). A second integrator loads vcmp as the real one
* loads the pair; its steering outputs are parked on the rails.
.subckt posnull_open VDD VSS INP REF OUT IBIAS G10 G50 SEN VCMP VSTEER
xbias VDD VSS IBIAS PB PCAS NCAS VM bias
xcore VDD VSS INP INN DP DN VM SEN SH SL PB IBIAS VCMP VSTEER core
xload VDD VSS VCMP VM VDD VSS SEN PB IBIAS integ
xtz VDD VSS DP DN Z PCAS NCAS tz
xzcomp Z G10 VSS VDD zcomp
xobuf VDD VSS Z OUT SH SL PB IBIAS obuf
xrnet REF INN T9 T49 OUT VSS rnet
xg10 T9 OUT G10 VDD VSS gsw
xg50 T49 OUT G50 VDD VSS gsw
.ends posnull_open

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
xamp vdd 0 inp ref out ibias g10 g50 sen vcmp vsteer posnull_open

* loop closed at DC through the inductor, opened above a few hertz
lbreak vcmp vsteer 1e9
cinject vsteer inject 1u
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
save vcmp vsteer
op
ac dec 40 10 100meg
let loop = -v(vcmp)/v(vsteer)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac fc when loop_db=0 fall=1
meas ac phase_fc find loop_deg when loop_db=0 fall=1
meas ac loop_dc_db find loop_db at=10
let fc_khz = fc/1e3
let pm_deg = 180 + phase_fc
print pm_deg fc_khz loop_dc_db
.endc
.end
