rppd thermal noise of one feedback unit against 4kTR
.include cells/rnet.spice

* one unit of the network, open-circuit noise with a bias current through it
isrc 0 a dc 100u ac 1
xunit a 0 0 rppd w=2u l=7.5u b=0

.control
set num_threads=1
op
let r_ohm = v(a)/100u
noise v(a) isrc lin 1 1meg 1meg
setplot noise1
let vn_nv = onoise_spectrum*1e9
let ratio = onoise_spectrum/sqrt(4*1.380649e-23*300.15*op1.r_ohm)
print vn_nv ratio
.endc
.end
