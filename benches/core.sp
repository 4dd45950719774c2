posnull core alone: buffer offset INN - INP with the offset servo closed, gain 10
* The core is driven as in the amplifier, from devices in this deck rather than from cells that
* have no layout: INP through 1 kohm, NB as the 20 uA reference diode and PB from its mirror (the
* bias cell's MN0, MN1 and MP1), VM as in the bias cell (MP4, MN4), DP and DN into diodes of the
* tz mirrors' size, INN into 1 kohm to REF and 9 kohm to OUT, both held at mid-supply.
* EP and VC are joined here as in the amplifier, and the clip hold is off (SH low, SL high).

vdd vdd 0 {vdd}
vinp inp_src 0 {vdd/2}
rinp inp_src inp 1k
vref ref 0 {vdd/2}
vout out 0 {vdd/2}
vsen sen 0 {vdd}
ibias vdd nb 20u
rbias vdd nb 10meg

* bias
xmn0 nb nb 0 0 sg13_hv_nmos w=14u l=2u ng=2 m=1
xmn1 pb nb 0 0 sg13_hv_nmos w=14u l=2u ng=2 m=1
xmp1 pb pb vdd vdd sg13_hv_pmos w=54u l=2u ng=6 m=1
xmp4 vm pb vdd vdd sg13_hv_pmos w=27u l=2u ng=3 m=1
xmn4 vm vm 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* mirror diodes and feedback network
xmpd dp dp vdd vdd sg13_hv_pmos w=120u l=2u ng=12 m=1
xmnd dn dn 0 0 sg13_hv_nmos w=60u l=3u ng=6 m=1
r1 ref inn 1k
r2 inn out 9k

xcore vdd 0 inp inn dp dn vm sen 0 vdd pb nb vc vc core

.control
set num_threads=1
op
let offset_mv = 1000*(v(inn) - v(inp))
print offset_mv
.endc
.end
