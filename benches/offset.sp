posnull offset at the operating point, gain 10
.include spice/core.spice
.include spice/posnull.spice

vdd vdd 0 {vdd}
vinp inp_src 0 {vdd/2}
rinp inp_src inp 1k
vref ref_src 0 {vdd/2}
rref ref_src ref 1
ibias vdd ibias 20u
rbias vdd ibias 10meg
vg10 g10 0 {vdd}
vg50 g50 0 0
vsen sen 0 {vdd}
cload out 0 2p
xamp vdd 0 inp ref out ibias g10 g50 sen z_amp posnull

* Bench nulling loop, off while vnull is 0. It moves INP until OUT sits within a few millivolts of
* REF, so that the raw offset with SEN low is read in the linear range even where it would clip the
* output. Its pull is soft and limited to 0.2 V across the source resistor, because a stiff one keeps
* the operating point from converging at ss_cold.
vnull null_on 0 0
bnull inp 0 i = v(null_on)*200u*tanh(100*(v(out) - v(ref)))

.control
set num_threads=1
op
let vos_mv = 1000*((v(out)-v(ref))/10 - (v(inp)-v(ref)))
* correction held on the integrator
let steer_mv = 1000*(v(xamp.vc) - v(xamp.vm))
print vos_mv steer_mv

* the same amplifier and mismatch sample with SEN low
alter vsen dc = 0
alter vnull dc = 1
op
let vos_off_mv = 1000*((v(out)-v(ref))/10 - (v(inp)-v(ref)))
* OUT stays within a few millivolts of REF only where the nulling loop reached the raw offset
let out_off_mv = 1000*(v(out)-v(ref))
print vos_off_mv out_off_mv
.endc
.end
