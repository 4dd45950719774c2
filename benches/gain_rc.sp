posnull DC gain error at gains 10 and 50, one amplifier, for the resistance extraction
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

* One amplifier keeps the resistance extraction's operating points few. Gain 50 takes a fifth of
* the gain-10 step, so that both put the same swing on OUT.
.control
set num_threads=1
save vdd inp_src inp ref out
op
let supply = v(vdd)
let low = v(inp_src) - 0.02
let high = v(inp_src) + 0.02
let low50 = v(inp_src) - 0.004
let high50 = v(inp_src) + 0.004
set supply = $&supply
set low = $&low
set high = $&high
set low50 = $&low50
set high50 = $&high50

* gain 10
alter vinp dc = $low
op
let out_low = v(out) - v(ref)
let in_low = v(inp) - v(ref)
set out_low = $&out_low
set in_low = $&in_low
alter vinp dc = $high
op
let gain = (v(out) - v(ref) - $out_low)/(v(inp) - v(ref) - $in_low)
let err_pct = 100*(gain/10 - 1)
set gain = $&gain
set err_pct = $&err_pct

* gain 50
alter vg10 dc = 0
alter vg50 dc = $supply
alter vinp dc = $low50
op
let out50_low = v(out) - v(ref)
let in50_low = v(inp) - v(ref)
set out50_low = $&out50_low
set in50_low = $&in50_low
alter vinp dc = $high50
op
let gain50 = (v(out) - v(ref) - $out50_low)/(v(inp) - v(ref) - $in50_low)
let err50_pct = 100*(gain50/50 - 1)
echo "gain = $gain"
echo "err_pct = $err_pct"
print gain50 err50_pct
.endc
.end
