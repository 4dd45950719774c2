posnull recovery after INP is held 100 mV beyond the input range for 10 us, gains 10 and 100, both directions
.include spice/core.spice
.include spice/posnull.spice

* The input range is at most +105 and -87 mV at gain 10 (swing bench) and narrower at gain 100,
* so 0.21 V and 0.11 V put INP at least 100 mV beyond it at every corner.
vdd vdd 0 {vdd}
vref ref_src 0 {vdd/2}
vhigh high 0 {vdd}
vlow low 0 0
vsen sen 0 {vdd}

* gain 10 over the top
vin1 in1_src 0 pwl 0 {vdd/2} 2u {vdd/2} 2.01u {vdd/2+0.21} 12u {vdd/2+0.21} 12.01u {vdd/2}
rin1 in1_src in1 1k
rref1 ref_src ref1 1
ibias1 vdd ibias1 20u
rbias1 vdd ibias1 10meg
cload1 out1 0 2p
xamp1 vdd 0 in1 ref1 out1 ibias1 high low sen z_amp1 posnull

* gain 10 under the bottom
vin2 in2_src 0 pwl 0 {vdd/2} 2u {vdd/2} 2.01u {vdd/2-0.21} 12u {vdd/2-0.21} 12.01u {vdd/2}
rin2 in2_src in2 1k
rref2 ref_src ref2 1
ibias2 vdd ibias2 20u
rbias2 vdd ibias2 10meg
cload2 out2 0 2p
xamp2 vdd 0 in2 ref2 out2 ibias2 high low sen z_amp2 posnull

* gain 100 over the top
vin3 in3_src 0 pwl 0 {vdd/2} 2u {vdd/2} 2.01u {vdd/2+0.11} 12u {vdd/2+0.11} 12.01u {vdd/2}
rin3 in3_src in3 1k
rref3 ref_src ref3 1
ibias3 vdd ibias3 20u
rbias3 vdd ibias3 10meg
cload3 out3 0 2p
xamp3 vdd 0 in3 ref3 out3 ibias3 low low sen z_amp3 posnull

* gain 100 under the bottom
vin4 in4_src 0 pwl 0 {vdd/2} 2u {vdd/2} 2.01u {vdd/2-0.11} 12u {vdd/2-0.11} 12.01u {vdd/2}
rin4 in4_src in4 1k
rref4 ref_src ref4 1
ibias4 vdd ibias4 20u
rbias4 vdd ibias4 10meg
cload4 out4 0 2p
xamp4 vdd 0 in4 ref4 out4 ibias4 low low sen z_amp4 posnull

.control
set num_threads=1
save in1 ref1 out1 in2 ref2 out2 in3 ref3 out3 in4 ref4 out4
* The slowest recovery seen is near 5 us after INP returns at 12 us; 30 us leaves the servo 13 us
* more, and the last microsecond shows whether the offset stays back.
tran 5n 30u 0 20n

* input-referred offset against its value before the overload
let vos1 = 1000*((v(out1) - v(ref1))/10 - (v(in1) - v(ref1)))
let vos2 = 1000*((v(out2) - v(ref2))/10 - (v(in2) - v(ref2)))
let vos3 = 1000*((v(out3) - v(ref3))/100 - (v(in3) - v(ref3)))
let vos4 = 1000*((v(out4) - v(ref4))/100 - (v(in4) - v(ref4)))
meas tran before1 avg vos1 from=1u to=2u
meas tran before2 avg vos2 from=1u to=2u
meas tran before3 avg vos3 from=1u to=2u
meas tran before4 avg vos4 from=1u to=2u
let err1 = abs(vos1 - before1)
let err2 = abs(vos2 - before2)
let err3 = abs(vos3 - before3)
let err4 = abs(vos4 - before4)
meas tran end1 max err1 from=29u to=30u
meas tran end2 max err2 from=29u to=30u
meas tran end3 max err3 from=29u to=30u
meas tran end4 max err4 from=29u to=30u

* Recovery is the last downward crossing of the 1 mV band after INP returns. A case that never
* leaves the band reads 0, and one still outside it at the end of the run reads 100 us.
foreach case 1 2 3 4
  meas tran peak$case max err$case from=12.01u to=30u
end
if end1 gt 1
  let up10_us = 100
else
  if peak1 lt 1
    let up10_us = 0
  else
    meas tran back1 when err1=1 fall=last from=12.01u to=30u
    let up10_us = (back1 - 12.01e-6)*1e6
  end
end
if end2 gt 1
  let down10_us = 100
else
  if peak2 lt 1
    let down10_us = 0
  else
    meas tran back2 when err2=1 fall=last from=12.01u to=30u
    let down10_us = (back2 - 12.01e-6)*1e6
  end
end
if end3 gt 1
  let up100_us = 100
else
  if peak3 lt 1
    let up100_us = 0
  else
    meas tran back3 when err3=1 fall=last from=12.01u to=30u
    let up100_us = (back3 - 12.01e-6)*1e6
  end
end
if end4 gt 1
  let down100_us = 100
else
  if peak4 lt 1
    let down100_us = 0
  else
    meas tran back4 when err4=1 fall=last from=12.01u to=30u
    let down100_us = (back4 - 12.01e-6)*1e6
  end
end
let recovery_us = max(max(up10_us, down10_us), max(up100_us, down100_us))
print up10_us down10_us up100_us down100_us recovery_us
.endc
.end
