* Behavioural stand-in for the posnull instrumentation amplifier, used only to test the inamp benches.
.param vos=0 gain_error_10=0 gain_error_50=0 gain_error_100=0
.param dm_hz_10=30meg dm_hz_50=6meg dm_hz_100=3meg dm_q=0.5
.param cm_hz=30meg qp_10=0.5 qm_10=0.5 qp_50=0.5 qm_50=0.5 qp_100=0.5 qm_100=0.5
.param cm_split=0 cm_split_hz=10g cm_high=1k cm_low=-1k cm_offset=0

.subckt inamp VDD VSS INP INM OUTP OUTM IBIASP IBIASM G10 G50 SEN
rbiasp IBIASP VSS 10k
rbiasm IBIASM VSS 10k
rload VDD VSS 3.3k

* selected gain: 1, 2 or 3 for gains 10, 50 and 100
bselect sel 0 v = v(G10) > 0.5*v(VDD) ? 1 : (v(G50) > 0.5*v(VDD) ? 2 : 3)
bgain gain 0 v = v(sel) < 1.5 ? 10*(1+gain_error_10) : (v(sel) < 2.5 ? 50*(1+gain_error_50) : 100*(1+gain_error_100))

* The differential gain falls off beyond the common-mode range: its error is exactly 1 % at
* cm_high and cm_low volts from vdd/2 and grows tenfold every 46 mV beyond, up to 20 %, so that
* the outputs stay bounded and the transient keeps its time step.
bcm cm 0 v = (v(INP) + v(INM))/2
bdev dev 0 v = v(cm) - 0.5*v(VDD)
bfall fall 0 v = 0.01*exp(min((v(dev) - cm_high)/0.02, 3)) + 0.01*exp(min((cm_low - v(dev))/0.02, 3))
bdiff diff 0 v = v(gain)*(1 - v(fall))*(v(INP) - v(INM) + vos)

* differential poles, one for each gain
xdm10 diff dm10 section f0={dm_hz_10} q={dm_q}
xdm50 diff dm50 section f0={dm_hz_50} q={dm_q}
xdm100 diff dm100 section f0={dm_hz_100} q={dm_q}
bdm dm 0 v = v(sel) < 1.5 ? v(dm10) : (v(sel) < 2.5 ? v(dm50) : v(dm100))

* Common mode at unity gain, each output through its own section. cm_split puts a common-mode
* gain of 1 + cm_split/2 on OUTP and 1 - cm_split/2 on OUTM, first order above cm_split_hz.
bsplit split_in 0 v = cm_split*v(dev)
xsplit split_in split lowpass1 f0={cm_split_hz}
bcmp cmp_in 0 v = v(cm) + 0.5*v(split)
bcmm cmm_in 0 v = v(cm) - 0.5*v(split)
xcp10 cmp_in cp10 section f0={cm_hz} q={qp_10}
xcm10 cmm_in cm10 section f0={cm_hz} q={qm_10}
xcp50 cmp_in cp50 section f0={cm_hz} q={qp_50}
xcm50 cmm_in cm50 section f0={cm_hz} q={qm_50}
xcp100 cmp_in cp100 section f0={cm_hz} q={qp_100}
xcm100 cmm_in cm100 section f0={cm_hz} q={qm_100}
bcpsel cpsel 0 v = v(sel) < 1.5 ? v(cp10) : (v(sel) < 2.5 ? v(cp50) : v(cp100))
bcmsel cmsel 0 v = v(sel) < 1.5 ? v(cm10) : (v(sel) < 2.5 ? v(cm50) : v(cm100))

* cm_offset moves both outputs
bp OUTP VSS v = v(cpsel) + 0.5*v(dm) + cm_offset
bm OUTM VSS v = v(cmsel) - 0.5*v(dm) + cm_offset
.ends inamp

.subckt section in out f0=1meg q=0.5
rseries in mid {sqrt(1/((2*3.14159265*f0)**2*1p)/1p)/q} noisy=0
lseries mid out {1/((2*3.14159265*f0)**2*1p)}
cshunt out 0 1p
.ends section

.subckt lowpass1 in out f0=1meg
rseries in out {1/(2*3.14159265*f0*1p)} noisy=0
cshunt out 0 1p
.ends lowpass1
