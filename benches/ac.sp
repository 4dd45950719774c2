posnull closed-loop response at gains 10 and 100, 2 pF load
.include spice/core.spice
.include spice/posnull.spice

vdd vdd 0 {vdd}
vinp inp_src 0 dc {vdd/2} ac 1
vref ref_src 0 {vdd/2}
ibias vdd ibias 20u
rbias vdd ibias 10meg
vsen sen 0 {vdd}

* gain 10
rinp inp_src inp 1k
rref ref_src ref 1
vg10 g10 0 {vdd}
vg50 g50 0 0
cload out 0 2p
xamp vdd 0 inp ref out ibias g10 g50 sen posnull

* gain 100 beside it
rinp100 inp_src inp100 1k
rref100 ref_src ref100 1
ibias100 vdd ibias100 20u
rbias100 vdd ibias100 10meg
vlow low 0 0
cload100 out100 0 2p
xamp100 vdd 0 inp100 ref100 out100 ibias100 low low sen posnull

.control
set num_threads=1
op
ac dec 40 100 1g
let g10_db = vdb(out)
let g100_db = vdb(out100)
meas ac ref10_db find g10_db at=1k
meas ac ref100_db find g100_db at=1k
let corner10_db = ref10_db - 3
let corner100_db = ref100_db - 3
meas ac bw10 when g10_db=corner10_db fall=last
meas ac bw100 when g100_db=corner100_db fall=last
meas ac max10_db max g10_db
let bw_g10_mhz = bw10/1e6
let bw_g100_mhz = bw100/1e6
let peak_g10_db = max10_db - ref10_db
print bw_g10_mhz bw_g100_mhz peak_g10_db ref10_db ref100_db
.endc
.end
