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
xamp vdd 0 inp ref out ibias g10 g50 g10 z_amp posnull

rinq inq_src inq 1k
rrefr ref_src refr 1
ibiasr vddr ibiasr 20u
rbiasr vddr ibiasr 10meg
vg10r g10r 0 {vdd}
xampr vddr 0 inq refr outr ibiasr g10r g50 g10r z_ampr posnull

* the same pair with SEN low, each on its own input for the nulling loop (see offset.sp)
vlow low 0 0
vnull null_on 0 1
vinpo inpo_src 0 dc {vdd/2} ac 1
rinpo inpo_src inpo 1k
rrefo ref_src refo 1
ibiaso vdd ibiaso 20u
rbiaso vdd ibiaso 10meg
cloado outo 0 2p
xoff vdd 0 inpo refo outo ibiaso g10 g50 low z_off posnull
bnull inpo 0 i = v(null_on)*200u*tanh(100*(v(outo) - v(refo)))

vinqo inqo_src 0 dc {vdd/2}
rinqo inqo_src inqo 1k
rrefro ref_src refro 1
ibiasro vddr ibiasro 20u
rbiasro vddr ibiasro 10meg
cloadro outro 0 2p
xoffr vddr 0 inqo refro outro ibiasro g10r g50 low z_offr posnull
bnullr inqo 0 i = v(null_on)*200u*tanh(100*(v(outro) - v(refro)))

.control
set num_threads=1
save inpo inqo out outr outo outro
op

* hold the SEN-low inputs where the nulling loop put them, then open the loop for the AC run
let in_null = v(inpo)
let inr_null = v(inqo)
set in_null = $&in_null
set inr_null = $&inr_null
alter vnull dc = 0
alter vinpo dc = $in_null
alter vinqo dc = $inr_null

ac dec 20 100 10meg
let rejection_db = vdb(out) - vdb(outr)
meas ac psrr_1k_db find rejection_db at=1k
meas ac psrr_1m_db find rejection_db at=1meg
meas ac gain_1k_db find vdb(out) at=1k
print psrr_1k_db psrr_1m_db gain_1k_db

let rejection_off_db = vdb(outo) - vdb(outro)
meas ac psrr_off_1k_db find rejection_off_db at=1k
meas ac psrr_off_1m_db find rejection_off_db at=1meg
print psrr_off_1k_db psrr_off_1m_db

set wr_singlescale
set wr_vecnames
wrdata psrr_curves.txt rejection_db rejection_off_db
.endc
.end
