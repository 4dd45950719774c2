posnull instrumentation amplifier: DC gain, differential bandwidth and common-mode peaking at gains 10, 50 and 100
.include spice/core.spice
.include spice/posnull.spice
.include spice/inamp.spice

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vsen sen 0 {vdd}

* common mode from vcm, differential from vdiff: INP and INM sit at cm -/+ k vdiff
vcm cm 0 dc {vdd/2} ac 0
vdiff diff 0 dc 0 ac 1

* gain 10, 10 mV differential per volt of vdiff
ep10 p10_src cm diff 0 5m
em10 m10_src cm diff 0 -5m
rp10 p10_src inp10 1k
rm10 m10_src inm10 1k
ibp10 vdd ibp10 20u
rbp10 vdd ibp10 10meg
ibm10 vdd ibm10 20u
rbm10 vdd ibm10 10meg
cp10 outp10 0 2p
cm10 outm10 0 2p
x10 vdd 0 inp10 inm10 outp10 outm10 ibp10 ibm10 high low sen inamp

* gain 50, 2 mV per volt
ep50 p50_src cm diff 0 1m
em50 m50_src cm diff 0 -1m
rp50 p50_src inp50 1k
rm50 m50_src inm50 1k
ibp50 vdd ibp50 20u
rbp50 vdd ibp50 10meg
ibm50 vdd ibm50 20u
rbm50 vdd ibm50 10meg
cp50 outp50 0 2p
cm50 outm50 0 2p
x50 vdd 0 inp50 inm50 outp50 outm50 ibp50 ibm50 low high sen inamp

* gain 100, 1 mV per volt
ep100 p100_src cm diff 0 0.5m
em100 m100_src cm diff 0 -0.5m
rp100 p100_src inp100 1k
rm100 m100_src inm100 1k
ibp100 vdd ibp100 20u
rbp100 vdd ibp100 10meg
ibm100 vdd ibm100 20u
rbm100 vdd ibm100 10meg
cp100 outp100 0 2p
cm100 outm100 0 2p
x100 vdd 0 inp100 inm100 outp100 outm100 ibp100 ibm100 low low sen inamp

.control
set num_threads=1

* Newton iteration does not find the operating point with the REF pins joined (the servo loops
* with no fixed REF), so every analysis starts from a 100 us transient instead. The servo has
* settled to a few microvolts by then.
optran 0 0 0 1u 100u 0
save inp10 inm10 outp10 outm10 inp50 inm50 outp50 outm50 inp100 inm100 outp100 outm100

* differential response, INP and INM in antiphase, from 1 Hz where the servo holds the DC gain
ac dec 25 1 1g
let dm10_db = vdb(outp10, outm10)
let dm50_db = vdb(outp50, outm50)
let dm100_db = vdb(outp100, outm100)
let ratio10 = mag(v(outp10) - v(outm10))/mag(v(inp10) - v(inm10))
let ratio50 = mag(v(outp50) - v(outm50))/mag(v(inp50) - v(inm50))
let ratio100 = mag(v(outp100) - v(outm100))/mag(v(inp100) - v(inm100))
meas ac gain10 find ratio10 at=1
meas ac gain50 find ratio50 at=1
meas ac gain100 find ratio100 at=1
let err_g10_pct = 100*(gain10/10 - 1)
let err_g50_pct = 100*(gain50/50 - 1)
let err_g100_pct = 100*(gain100/100 - 1)
print err_g10_pct err_g50_pct err_g100_pct

* in band: gain 10 at 1 MHz against its DC gain
meas ac g10_1m find ratio10 at=1meg
let err_1m_pct = 100*(g10_1m/gain10 - 1)
print err_1m_pct
meas ac dm10_ref find dm10_db at=1k
meas ac dm50_ref find dm50_db at=1k
meas ac dm100_ref find dm100_db at=1k
meas ac dm10_max max dm10_db
let dm10_corner = dm10_ref - 3
let dm50_corner = dm50_ref - 3
let dm100_corner = dm100_ref - 3
meas ac bw10 when dm10_db=dm10_corner fall=last
meas ac bw50 when dm50_db=dm50_corner fall=last
meas ac bw100 when dm100_db=dm100_corner fall=last
let bw_g10_mhz = bw10/1e6
let bw_g50_mhz = bw50/1e6
let bw_g100_mhz = bw100/1e6
let dm_peak_g10_db = dm10_max - dm10_ref
print bw_g10_mhz bw_g50_mhz bw_g100_mhz dm_peak_g10_db

* common-mode response of each output
alter vdiff acmag = 0
alter vcm acmag = 1
ac dec 25 1k 1g
let cp10_db = vdb(outp10)
let cm10_db = vdb(outm10)
let cp50_db = vdb(outp50)
let cm50_db = vdb(outm50)
let cp100_db = vdb(outp100)
let cm100_db = vdb(outm100)
meas ac cp10_ref find cp10_db at=1k
meas ac cm10_ref find cm10_db at=1k
meas ac cp50_ref find cp50_db at=1k
meas ac cm50_ref find cm50_db at=1k
meas ac cp100_ref find cp100_db at=1k
meas ac cm100_ref find cm100_db at=1k
meas ac cp10_max max cp10_db
meas ac cm10_max max cm10_db
meas ac cp50_max max cp50_db
meas ac cm50_max max cm50_db
meas ac cp100_max max cp100_db
meas ac cm100_max max cm100_db
let cm_peak_g10_db = max(cp10_max - cp10_ref, cm10_max - cm10_ref)
let cm_peak_g50_db = max(cp50_max - cp50_ref, cm50_max - cm50_ref)
let cm_peak_g100_db = max(cp100_max - cp100_ref, cm100_max - cm100_ref)
* a peaking figure means nothing for an output that does not follow the common mode
let cm_ref_db = max(abs(cp10_ref), max(abs(cm10_ref), max(abs(cp50_ref), max(abs(cm50_ref), max(abs(cp100_ref), abs(cm100_ref))))))
if cm_ref_db > 1
  echo "error: an output's common-mode gain at 1 kHz is more than 1 dB from unity"
else
  print cm_peak_g10_db cm_peak_g50_db cm_peak_g100_db
end

set wr_singlescale
set wr_vecnames
wrdata inamp_cm_curves.txt cp10_db cm10_db cp50_db cm50_db cp100_db cm100_db
.endc
.end
