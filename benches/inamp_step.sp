posnull instrumentation amplifier: 40 mV common-mode step at gains 10, 50 and 100
.include spice/core.spice
.include spice/posnull.spice
.include spice/inamp.spice

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vsen sen 0 {vdd}

* both inputs step up 40 mV at 0.2 us with a 5 ns edge
vcm cm 0 pwl 0 {vdd/2} 0.2u {vdd/2} 0.205u {vdd/2+0.04}

rp10 cm inp10 1k
rm10 cm inm10 1k
ibp10 vdd ibp10 20u
rbp10 vdd ibp10 10meg
ibm10 vdd ibm10 20u
rbm10 vdd ibm10 10meg
cp10 outp10 0 2p
cm10 outm10 0 2p
x10 vdd 0 inp10 inm10 outp10 outm10 ibp10 ibm10 high low sen inamp

rp50 cm inp50 1k
rm50 cm inm50 1k
ibp50 vdd ibp50 20u
rbp50 vdd ibp50 10meg
ibm50 vdd ibm50 20u
rbm50 vdd ibm50 10meg
cp50 outp50 0 2p
cm50 outm50 0 2p
x50 vdd 0 inp50 inm50 outp50 outm50 ibp50 ibm50 low high sen inamp

rp100 cm inp100 1k
rm100 cm inm100 1k
ibp100 vdd ibp100 20u
rbp100 vdd ibp100 10meg
ibm100 vdd ibm100 20u
rbm100 vdd ibm100 10meg
cp100 outp100 0 2p
cm100 outm100 0 2p
x100 vdd 0 inp100 inm100 outp100 outm100 ibp100 ibm100 low low sen inamp

.control
set num_threads=1

* operating point from a 100 us transient, as in inamp.sp
optran 0 0 0 1u 100u 0
save cm outp10 outm10 outp50 outm50 outp100 outm100
tran 1n 1.2u 0 2n

* overshoot of each output against its own step, taken between 1.1 and 1.2 us
foreach out outp10 outm10 outp50 outm50 outp100 outm100
  meas tran {$out}_before find v($out) at=0.19u
  meas tran {$out}_peak max v($out) from=0.2u to=1.2u
  meas tran {$out}_final avg v($out) from=1.1u to=1.2u
end
let step_p10 = outp10_final - outp10_before
let step_m10 = outm10_final - outm10_before
let step_p50 = outp50_final - outp50_before
let step_m50 = outm50_final - outm50_before
let step_p100 = outp100_final - outp100_before
let step_m100 = outm100_final - outm100_before
let over_p10 = 100*(outp10_peak - outp10_final)/step_p10
let over_m10 = 100*(outm10_peak - outm10_final)/step_m10
let over_p50 = 100*(outp50_peak - outp50_final)/step_p50
let over_m50 = 100*(outm50_peak - outm50_final)/step_m50
let over_p100 = 100*(outp100_peak - outp100_final)/step_p100
let over_m100 = 100*(outm100_peak - outm100_final)/step_m100
let over_g10_pct = max(over_p10, over_m10)
let over_g50_pct = max(over_p50, over_m50)
let over_g100_pct = max(over_p100, over_m100)
let over_pct = max(over_g10_pct, max(over_g50_pct, over_g100_pct))
let step_g10_mv = 1000*step_p10

* an output that did not follow the common mode has no overshoot to speak of
let least_step = min(step_p10, min(step_m10, min(step_p50, min(step_m50, min(step_p100, step_m100)))))
if least_step < 0.02
  echo "error: an output moved less than half the 40 mV common-mode step"
else
  print over_g10_pct over_g50_pct over_g100_pct over_pct step_g10_mv
end

set wr_singlescale
set wr_vecnames
wrdata inamp_step.txt v(outp10) v(outp50) v(outp100)
.endc
.end
