posnull input-referred supply rejection at gain 10
.include spice/core.spice
.include spice/posnull.spice

* ripple on the supply of one amplifier, signal into the other
vdd vdd 0 {vdd}
vddr vddr 0 dc {vdd} ac 1
vinp inp_src 0 dc {vdd/2} ac 1
vinq inq_src 0 dc {vdd/2}
vref ref_src 0 {vdd/2}
vg50 g50 0 0
cload out 0 2p
cloadr outr 0 2p

rinp inp_src inp 1k
rref ref_src ref 1
ibias vdd ibias 20u
rbias vdd ibias 10meg
vg10 g10 0 {vdd}
xamp vdd 0 inp ref out ibias g10 g50 g10 posnull

rinq inq_src inq 1k
rrefr ref_src refr 1
ibiasr vddr ibiasr 20u
rbiasr vddr ibiasr 10meg
vg10r g10r 0 {vdd}
xampr vddr 0 inq refr outr ibiasr g10r g50 g10r posnull

.control
set num_threads=1
op
ac dec 20 100 10meg
let rejection_db = vdb(out) - vdb(outr)
meas ac psrr_1k_db find rejection_db at=1k
meas ac psrr_1m_db find rejection_db at=1meg
meas ac gain_1k_db find vdb(out) at=1k
print psrr_1k_db psrr_1m_db gain_1k_db
.endc
.end
