posnull DC gain error from two operating points, gains 10 and 50
.include spice/core.spice
.include spice/posnull.spice
.param step=20m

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

* gain 50 beside it, with a smaller step to stay in range
vinp50 inp50_src 0 {vdd/2}
rinp50 inp50_src inp50 1k
vref50 ref50_src 0 {vdd/2}
rref50 ref50_src ref50 1
ibias50 vdd ibias50 20u
rbias50 vdd ibias50 10meg
vg10b g10b 0 0
vg50b g50b 0 {vdd}
cload50 out50 0 2p
xamp50 vdd 0 inp50 ref50 out50 ibias50 g10b g50b sen z_amp50 posnull

* bench nulling loop on the gain-10 amplifier, off while vnull is 0 (see offset.sp)
vnull null_on 0 0
bnull inp 0 i = v(null_on)*200u*tanh(100*(v(out) - v(ref)))

.control
set num_threads=1
op
let low = v(inp_src) - 0.02
let high = v(inp_src) + 0.02
let low50 = v(inp_src) - 0.004
let high50 = v(inp_src) + 0.004
set low = $&low
set high = $&high
set low50 = $&low50
set high50 = $&high50

* vectors do not survive into the next operating point, so the first one is kept in variables
alter vinp dc = $low
alter vinp50 dc = $low50
op
let out_low = v(out) - v(ref)
let in_low = v(inp) - v(ref)
let out50_low = v(out50) - v(ref50)
let in50_low = v(inp50) - v(ref50)
set out_low = $&out_low
set in_low = $&in_low
set out50_low = $&out50_low
set in50_low = $&in50_low

alter vinp dc = $high
alter vinp50 dc = $high50
op
let gain = (v(out) - v(ref) - $out_low)/(v(inp) - v(ref) - $in_low)
let gain50 = (v(out50) - v(ref50) - $out50_low)/(v(inp50) - v(ref50) - $in50_low)
let err_pct = 100*(gain/10 - 1)
let err50_pct = 100*(gain50/50 - 1)
print gain err_pct gain50 err50_pct

* The same gain-10 amplifier with SEN low. Its raw offset can clip the output at INP = REF, so INP
* is first moved by the nulling loop until OUT sits on REF, and the two points are taken around there.
alter vsen dc = 0
alter vnull dc = 1
op
let in_null = v(inp)
set in_null = $&in_null
alter vnull dc = 0
let low_off = $in_null - 0.02
let high_off = $in_null + 0.02
set low_off = $&low_off
set high_off = $&high_off

alter vinp dc = $low_off
op
let out_low_off = v(out) - v(ref)
let in_low_off = v(inp) - v(ref)
set out_low_off = $&out_low_off
set in_low_off = $&in_low_off

alter vinp dc = $high_off
op
let gain_off = (v(out) - v(ref) - $out_low_off)/(v(inp) - v(ref) - $in_low_off)
let err_off_pct = 100*(gain_off/10 - 1)
print gain_off err_off_pct
.endc
.end
