posnull core alone: buffer offset INN - INP with the offset servo closed, gain 10
* The core is driven as in the amplifier: INP through 1 kohm, PB and NB from the bias cell on a
* 20 uA IBIAS, DP and DN into the tz mirror diodes, INN into the feedback network with T9 on OUT.
* OUT and the tz output Z are held at mid-supply, where the output stage keeps them with no input.
* EP and VC are joined here as in the amplifier, and the clip hold is off (SH low, SL high).

vdd vdd 0 {vdd}
vinp inp_src 0 {vdd/2}
rinp inp_src inp 1k
vref ref 0 {vdd/2}
vout out 0 {vdd/2}
vz z 0 {vdd/2}
vsen sen 0 {vdd}
ibias vdd nb 20u
rbias vdd nb 10meg

xbias vdd 0 nb pb pcas ncas vm bias
xcore vdd 0 inp inn dp dn vm sen 0 vdd pb nb vc vc core
xtz vdd 0 dp dn z pcas ncas tz
xrnet ref inn out t49 out 0 rnet

.control
set num_threads=1
op
let offset_mv = 1000*(v(inn) - v(inp))
print offset_mv
.endc
.end
