posnull fast path with the servo closed: gain at 1 MHz and bandwidth over the common-mode range, gain 10 (the step tail is band_step.sp)
.include spice/core.spice
.include spice/posnull.spice

vdd vdd 0 {vdd}
vg10 g10 0 {vdd}
vg50 g50 0 0
vsen sen 0 {vdd}

* REF and INP at vdd/2 - 0.2 V, vdd/2 and vdd/2 + 0.2 V
vinl inl_src 0 dc {vdd/2-0.2} ac 1
vrefl refl_src 0 {vdd/2-0.2}
rinl inl_src inl 1k
rrefl refl_src refl 1
ibiasl vdd ibiasl 20u
rbiasl vdd ibiasl 10meg
cloadl outl 0 2p
xlow vdd 0 inl refl outl ibiasl g10 g50 sen z_low posnull

vinm inm_src 0 dc {vdd/2} ac 1
vrefm refm_src 0 {vdd/2}
rinm inm_src inm 1k
rrefm refm_src refm 1
ibiasm vdd ibiasm 20u
rbiasm vdd ibiasm 10meg
cloadm outm 0 2p
xmid vdd 0 inm refm outm ibiasm g10 g50 sen z_mid posnull

vinh inh_src 0 dc {vdd/2+0.2} ac 1
vrefh refh_src 0 {vdd/2+0.2}
rinh inh_src inh 1k
rrefh refh_src refh 1
ibiash vdd ibiash 20u
rbiash vdd ibiash 10meg
cloadh outh 0 2p
xhigh vdd 0 inh refh outh ibiash g10 g50 sen z_high posnull

.control
set num_threads=1
save outl inl outm inm outh inh
op
ac dec 40 1k 1g

* gain at 1 MHz and peaking above it, at vdd/2
let gm_db = vdb(outm) - vdb(inm)
meas ac g1m_db find gm_db at=1meg
meas ac gmax_db max gm_db from=1meg to=1g
let err_1m_pct = 100*(10^(g1m_db/20)/10 - 1)
let peak_1m_db = gmax_db - g1m_db

* -3 dB points against the gain at 1 kHz, at each common-mode level
let gl_db = vdb(outl) - vdb(inl)
let gh_db = vdb(outh) - vdb(inh)
meas ac gl0_db find gl_db at=1k
meas ac gm0_db find gm_db at=1k
meas ac gh0_db find gh_db at=1k
let gl3_db = gl0_db - 3
let gm3_db = gm0_db - 3
let gh3_db = gh0_db - 3
meas ac bwl when gl_db=gl3_db fall=last
meas ac bwm when gm_db=gm3_db fall=last
meas ac bwh when gh_db=gh3_db fall=last
let bw_low_mhz = bwl/1e6
let bw_mid_mhz = bwm/1e6
let bw_high_mhz = bwh/1e6
let bw_cm_mhz = min(bw_low_mhz, min(bw_mid_mhz, bw_high_mhz))
print err_1m_pct peak_1m_db bw_low_mhz bw_mid_mhz bw_high_mhz bw_cm_mhz

.endc
.end
