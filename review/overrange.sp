posnull recovery from an output overload at gains 10 and 100, integrator not held
.include spice/core.spice
.include spice/posnull.spice

* power-up as in the settle bench, INP held over range from 30 us to 40 us
vdd vdd 0 pwl 0 0 1u {vdd}
vref ref_src 0 pwl 0 0 1u {vdd/2}
vg10 g10 0 pwl 0 0 1u {vdd}
vlow low 0 0
vsen sen 0 pwl 0 0 1u {vdd}

* gain 10, INP at REF + 0.2 V
vinp inp_src 0 pwl 0 0 1u {vdd/2} 30u {vdd/2} 30.01u {vdd/2+0.2} 40u {vdd/2+0.2} 40.01u {vdd/2}
rinp inp_src inp 1k
rref ref_src ref 1
ibias vdd ibias pwl 0 0 1u 20u
rbias vdd ibias 10meg
cload out 0 2p
xamp vdd 0 inp ref out ibias g10 low sen posnull

* gain 100, INP at REF + 30 mV
vinp100 inp100_src 0 pwl 0 0 1u {vdd/2} 30u {vdd/2} 30.01u {vdd/2+0.03} 40u {vdd/2+0.03} 40.01u {vdd/2}
rinp100 inp100_src inp100 1k
rref100 ref_src ref100 1
ibias100 vdd ibias100 pwl 0 0 1u 20u
rbias100 vdd ibias100 10meg
cload100 out100 0 2p
xamp100 vdd 0 inp100 ref100 out100 ibias100 low low sen posnull

.control
set num_threads=1
save out ref inp out100 ref100 inp100 xamp.xcore.vc xamp.vm xamp100.xcore.vc xamp100.vm
tran 10n 100u 0 20n

let vos_mv = 1000*((v(out) - v(ref))/10 - (v(inp) - v(ref)))
let vos100_mv = 1000*((v(out100) - v(ref100))/100 - (v(inp100) - v(ref100)))
let steer_mv = 1000*(v(xamp.xcore.vc) - v(xamp.vm))
let steer100_mv = 1000*(v(xamp100.xcore.vc) - v(xamp100.vm))

* offset before the overload, and how far OUT went during it
meas tran vos_before_mv avg vos_mv from=28u to=30u
meas tran vos100_before_mv avg vos100_mv from=28u to=30u
let out_mv = 1000*(v(out) - v(ref))
let out100_mv = 1000*(v(out100) - v(ref100))
meas tran out_clip_mv find out_mv at=39.9u
meas tran out100_clip_mv find out100_mv at=39.9u
meas tran steer_before_mv find steer_mv at=29.9u
meas tran steer_wound_mv find steer_mv at=39.9u
meas tran steer100_before_mv find steer100_mv at=29.9u
meas tran steer100_wound_mv find steer100_mv at=39.9u
print vos_before_mv vos100_before_mv out_clip_mv out100_clip_mv steer_before_mv steer_wound_mv steer100_before_mv steer100_wound_mv

* error against the earlier offset once INP is back at REF
let err_mv = abs(vos_mv - vos_before_mv)
let err100_mv = abs(vos100_mv - vos100_before_mv)
meas tran peak_mv max err_mv from=40.01u to=100u
meas tran peak100_mv max err100_mv from=40.01u to=100u
meas tran end_mv avg err_mv from=99u to=100u
meas tran end100_mv avg err100_mv from=99u to=100u
print peak_mv peak100_mv end_mv end100_mv

* recovery_us counts from INP's return at 40 us. 1000 means not back within the run,
* 0 means the error never left the 1 mV band.
if end_mv gt 1
  let recovery_us = 1000
  echo "note: gain 10 does not come back within 1 mV by 100 us"
else
  if peak_mv lt 1
    let recovery_us = 0
  else
    meas tran back when err_mv=1 fall=last from=40.01u to=100u
    let recovery_us = (back - 40.01e-6)*1e6
  end
end
if end100_mv gt 1
  let recovery100_us = 1000
  echo "note: gain 100 does not come back within 1 mV by 100 us"
else
  if peak100_mv lt 1
    let recovery100_us = 0
  else
    meas tran back100 when err100_mv=1 fall=last from=40.01u to=100u
    let recovery100_us = (back100 - 40.01e-6)*1e6
  end
end
print recovery_us recovery100_us
.endc
.end
