posnull input-referred noise at gain 10
.include spice/core.spice
.include spice/posnull.spice

vdd vdd 0 {vdd}
vinp inp_src 0 dc {vdd/2} ac 1
* the source resistance is kept noiseless so that only the amplifier is counted
rinp inp_src inp 1k noisy=0
vref ref_src 0 {vdd/2}
rref ref_src ref 1 noisy=0
ibias vdd ibias 20u
rbias vdd ibias 10meg noisy=0
vg10 g10 0 {vdd}
vg50 g50 0 0
vsen sen 0 {vdd}
cload out 0 2p
xamp vdd 0 inp ref out ibias g10 g50 sen z_amp posnull

.control
set num_threads=1
op
* one frequency point, because measure does not work on noise plots
noise v(out) vinp lin 1 1meg 1meg
setplot noise1
let vn_1m_nv = inoise_spectrum*1e9
print vn_1m_nv

* Density against frequency. The single point above makes no integrated plot, so this sweep's
* densities land in noise2.
noise v(out) vinp dec 10 100 100meg
setplot noise2
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum onoise_spectrum
.endc
.end
