posnull closed-loop response at gains 10 and 100, 2 pF load, one amplifier, for the resistance extraction
.include spice/core.spice
.include spice/posnull.spice

vdd vdd 0 {vdd}
vinp inp_src 0 dc {vdd/2} ac 1
rinp inp_src inp 1k
vref ref_src 0 {vdd/2}
rref ref_src ref 1
ibias vdd ibias 20u
rbias vdd ibias 10meg
vsen sen 0 {vdd}
vg10 g10 0 {vdd}
vg50 g50 0 0
cload out 0 2p
xamp vdd 0 inp ref out ibias g10 g50 sen z_amp posnull

.control
set num_threads=1
save inp out

* gain 10
op
ac dec 40 100 1g
let g10_db = vdb(out)
meas ac ref10_db find g10_db at=1k
let corner10_db = ref10_db - 3
meas ac bw10 when g10_db=corner10_db fall=last
meas ac max10_db max g10_db
let bw_g10_mhz = bw10/1e6
let peak_g10_db = max10_db - ref10_db
let on_db = vdb(out) - vdb(inp)
meas ac on_1m_db find on_db at=1meg
let err_1m_pct = 100*(10^(on_1m_db/20)/10 - 1)
print bw_g10_mhz peak_g10_db ref10_db err_1m_pct

* gain 100
alter vg10 dc = 0
op
ac dec 40 100 1g
let g100_db = vdb(out)
meas ac ref100_db find g100_db at=1k
let corner100_db = ref100_db - 3
meas ac bw100 when g100_db=corner100_db fall=last
let bw_g100_mhz = bw100/1e6
print bw_g100_mhz ref100_db
.endc
.end
