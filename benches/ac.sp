posnull closed-loop response at gains 10, 50 and 100, 2 pF load, and at gain 10 with SEN low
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
xamp vdd 0 inp ref out ibias g10 g50 sen z_amp posnull

* gain 100 beside it
rinp100 inp_src inp100 1k
rref100 ref_src ref100 1
ibias100 vdd ibias100 20u
rbias100 vdd ibias100 10meg
vlow low 0 0
cload100 out100 0 2p
xamp100 vdd 0 inp100 ref100 out100 ibias100 low low sen z_amp100 posnull

* gain 50
rinp50 inp_src inp50 1k
rref50 ref_src ref50 1
ibias50 vdd ibias50 20u
rbias50 vdd ibias50 10meg
cload50 out50 0 2p
xamp50 vdd 0 inp50 ref50 out50 ibias50 low g10 sen z_amp50 posnull

* gain 10 with SEN low, on its own input so that the nulling loop can move it (see offset.sp)
vinpo inpo_src 0 dc {vdd/2} ac 1
rinpo inpo_src inpo 1k
rrefo ref_src refo 1
ibiaso vdd ibiaso 20u
rbiaso vdd ibiaso 10meg
cloado outo 0 2p
xoff vdd 0 inpo refo outo ibiaso g10 g50 low z_off posnull
vnull null_on 0 1
bnull inpo 0 i = v(null_on)*200u*tanh(100*(v(outo) - v(refo)))

.control
set num_threads=1
save inpo inp out outo out50 out100
op

* hold the SEN-low input where the nulling loop put it, then open the loop for the AC run
let in_null = v(inpo)
set in_null = $&in_null
alter vnull dc = 0
alter vinpo dc = $in_null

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

* gain 50, and the gain-10 error at 1 MHz with SEN high and low, against INP
let g50_db = vdb(out50)
meas ac ref50_db find g50_db at=1k
let corner50_db = ref50_db - 3
meas ac bw50 when g50_db=corner50_db fall=last
let bw_g50_mhz = bw50/1e6
let on_db = vdb(out) - vdb(inp)
let off_db = vdb(outo) - vdb(inpo)
meas ac on_1m_db find on_db at=1meg
meas ac off_1m_db find off_db at=1meg
let err_1m_pct = 100*(10^(on_1m_db/20)/10 - 1)
let err_1m_off_pct = 100*(10^(off_1m_db/20)/10 - 1)
print bw_g50_mhz ref50_db err_1m_pct err_1m_off_pct

let g10_off_db = vdb(outo)
set wr_singlescale
set wr_vecnames
wrdata ac_curves.txt g10_db g50_db g100_db g10_off_db
.endc
.end
