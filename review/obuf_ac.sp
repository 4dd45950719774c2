posnull output stage alone, output pole with 2 pF, rnet and both gain switches on OUT

vdd vdd 0 {vdd}
ibias vdd ibias 20u
rbias vdd ibias 10meg
xbias vdd 0 ibias pb pcas ncas vm bias

vzmid zmid 0 {vdd/2}
vz z zmid dc 0 ac 1
xobuf vdd 0 z out sh sl pb ibias obuf

* load as at gain 10, INN left to the network as in obuf_sweep.sp
vref ref_src 0 {vdd/2}
rref ref_src ref 1
vg10 g10 0 {vdd}
vg50 g50 0 0
cload out 0 2p
xrnet ref inn t9 t49 out 0 rnet
xg10 t9 out g10 vdd 0 gsw
xg50 t49 out g50 vdd 0 gsw

.control
set num_threads=1
save out ref z

* Z that puts OUT on REF
dc vz -0.6 0.6 0.002
let out_mv = 1000*(v(out) - v(ref))
meas dc z_shift find v-sweep when out_mv=0
let z_shift_mv = 1000*z_shift
print z_shift_mv
set z_shift = $&z_shift
alter vz dc = $z_shift

op
let out_ref_mv = 1000*(v(out) - v(ref))
print out_ref_mv

ac dec 40 1k 10g
let a_db = vdb(out)
meas ac a_ref_db find a_db at=1k
let a_corner_db = a_ref_db - 3
meas ac fout when a_db=a_corner_db fall=1
meas ac a_max_db max a_db
let stage_gain = 10^(a_ref_db/20)
let out_pole_mhz = fout/1e6
let out_peak_db = a_max_db - a_ref_db
print stage_gain out_pole_mhz out_peak_db
.endc
.end
