posnull instrumentation amplifier: differential offset and common-mode rejection at gain 10
.include spice/core.spice
.include spice/posnull.spice
.include spice/inamp.spice

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vsen sen 0 {vdd}

vcm cm 0 dc {vdd/2} ac 1
rp cm inp 1k
rm cm inm 1k
ibp vdd ibp 20u
rbp vdd ibp 10meg
ibm vdd ibm 20u
rbm vdd ibm 10meg
cp outp 0 2p
cm outm 0 2p
xamp vdd 0 inp inm outp outm ibp ibm high low sen inamp

.control
set num_threads=1

* Operating point from a 100 us transient, as in inamp.sp. keepopinfo leaves it beside the AC
* results, so that one transient serves both.
optran 0 0 0 1u 100u 0
save outp outm cm
option keepopinfo
ac dec 3 1k 1meg

* differential output per common-mode input, referred to the input through the nominal gain
let cm_dm_db = vdb(outp, outm)
meas ac cm_dm_1k_db find cm_dm_db at=1k
meas ac cm_dm_1m_db find cm_dm_db at=1meg
let cmrr_1k_db = 20 - cm_dm_1k_db
let cmrr_1m_db = 20 - cm_dm_1m_db
print cmrr_1k_db cmrr_1m_db

setplot op1
let vos_mv = 1000*(v(outp) - v(outm))/10
let cm_out_mv = 1000*((v(outp) + v(outm))/2 - v(cm))
* outputs that do not sit at the input common mode make both figures meaningless
if abs(cm_out_mv) > 50
  echo "error: the outputs sit more than 50 mV from the input common mode"
else
  print vos_mv cm_out_mv
end
.endc
.end
