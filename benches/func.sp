posnull whole amplifier at gain 10, offset loop closed and open side by side
.include spice/core.spice
.include spice/posnull.spice

* power-up from a discharged integrator, then INP steps +20 mV at 25 us and -20 mV at 30 us
vdd vdd 0 pwl 0 0 1u {vdd}
vinp inp_src 0 pwl 0 0 1u {vdd/2} 25u {vdd/2} 25.01u {vdd/2+0.02} 30u {vdd/2+0.02} 30.01u {vdd/2-0.02}
vref ref_src 0 pwl 0 0 1u {vdd/2}
vg10 g10 0 pwl 0 0 1u {vdd}
vg50 g50 0 0
vsen sen 0 pwl 0 0 1u {vdd}

* servo enabled
rinp inp_src inp 1k
rref ref_src ref 1
ibias vdd ibias pwl 0 0 1u 20u
rbias vdd ibias 10meg
cload out 0 2p
xamp vdd 0 inp ref out ibias g10 g50 sen z_amp posnull

* the same netlist with SEN low
rinpo inp_src inpo 1k
rrefo ref_src refo 1
ibiaso vdd ibiaso pwl 0 0 1u 20u
rbiaso vdd ibiaso 10meg
cloado outo 0 2p
xopen vdd 0 inpo refo outo ibiaso g10 g50 g50 z_open posnull

.control
set num_threads=1
save out ref inp outo refo inpo
tran 10n 35u 0 20n
let dout = v(out) - v(ref)
let din = v(inp) - v(ref)
let douto = v(outo) - v(refo)
let dino = v(inpo) - v(refo)
meas tran out_high find dout at=29.9u
meas tran out_low find dout at=34.9u
meas tran in_high find din at=29.9u
meas tran in_low find din at=34.9u
meas tran outo_high find douto at=29.9u
meas tran outo_low find douto at=34.9u
meas tran ino_high find dino at=29.9u
meas tran ino_low find dino at=34.9u
meas tran out_rest find dout at=24.9u
meas tran outo_rest find douto at=24.9u
meas tran in_rest find din at=24.9u
meas tran ino_rest find dino at=24.9u
let gain = (out_high - out_low)/(in_high - in_low)
let gain_open = (outo_high - outo_low)/(ino_high - ino_low)
let vos_mv = 1000*(out_rest/10 - in_rest)
let vos_open_mv = 1000*(outo_rest/10 - ino_rest)
print gain gain_open vos_mv vos_open_mv

set wr_singlescale
set wr_vecnames
wrdata func_wave.txt din dout dino douto
.endc
.end
