posnull instrumentation amplifier: input common-mode range at gain 10
.include spice/core.spice
.include spice/posnull.spice
.include spice/inamp.spice

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vsen sen 0 {vdd}

* The common mode ramps 1 V away from vdd/2 in 50 us, up for one pair and down for the other.
* No DC sweep is used because every point would need a transient operating point (see inamp.sp).
* The servo follows a ramp this slow to well under a microvolt.
vup up 0 pwl 0 {vdd/2} 1u {vdd/2} 51u {vdd/2+1}
vdown down 0 pwl 0 {vdd/2} 1u {vdd/2} 51u {vdd/2-1}

* in each pair one amplifier sees +5 mV and the other -5 mV differential
.subckt pair cm vdd sen high low outa outb ina inb
vpa cm pa_src 2.5m
vma ma_src cm 2.5m
vpb pb_src cm 2.5m
vmb cm mb_src 2.5m
rpa pa_src pa 1k
rma ma_src ma 1k
rpb pb_src pb 1k
rmb mb_src mb 1k
ibpa vdd bpa 20u
rbpa vdd bpa 10meg
ibma vdd bma 20u
rbma vdd bma 10meg
ibpb vdd bpb 20u
rbpb vdd bpb 10meg
ibmb vdd bmb 20u
rbmb vdd bmb 10meg
cpa opa 0 2p
cma oma 0 2p
cpb opb 0 2p
cmb omb 0 2p
xa vdd 0 pa ma opa oma bpa bma high low sen inamp
xb vdd 0 pb mb opb omb bpb bmb high low sen inamp
eouta outa 0 opa oma 1
eoutb outb 0 opb omb 1
eina ina 0 pa ma 1
einb inb 0 pb mb 1
.ends pair

xup up vdd sen high low up_outa up_outb up_ina up_inb pair
xdown down vdd sen high low down_outa down_outb down_ina down_inb pair

.control
set num_threads=1

* operating point from a 100 us transient, as in inamp.sp
optran 0 0 0 1u 100u 0
save up down up_outa up_outb up_ina up_inb down_outa down_outb down_ina down_inb
tran 50n 51u 0 50n

* incremental differential gain along each ramp
let gain_up = (v(up_outa) - v(up_outb))/(v(up_ina) - v(up_inb))
let gain_down = (v(down_outa) - v(down_outb))/(v(down_ina) - v(down_inb))
let err_up = abs(gain_up/10 - 1)
let err_down = abs(gain_down/10 - 1)
meas tran mid find v(up) at=0.9u
let shift_up = v(up) - mid
let shift_down = v(down) - mid
meas tran gain_mid find gain_up at=0.9u
meas tran err_up_mid find err_up at=0.9u
meas tran err_down_mid find err_down at=0.9u

* the range ends where the gain first leaves 1 % of 10
meas tran t_high when err_up=0.01 cross=1 from=1u
meas tran t_low when err_down=0.01 cross=1 from=1u
meas tran cm_hi_v find shift_up at=t_high
meas tran cm_lo_v find shift_down at=t_low
if err_up_mid > 0.01 or err_down_mid > 0.01
  echo "error: differential gain at vdd/2 is more than 1 % from 10"
else
  print cm_lo_v cm_hi_v gain_mid
end

set wr_singlescale
set wr_vecnames
wrdata inamp_range.txt shift_up gain_up shift_down gain_down
.endc
.end
