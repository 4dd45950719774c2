* Behavioural stand-in for posnull, used only to test the benches' measurements.
* OUT = REF + G (1 + error) (INP - REF + offset) + supply_gain VDD, through a
* second-order low-pass with pole_hz and q. The supply draws idd through a resistor.
.param gain_error=0 gain_error_50=0 vos=0 vos_open=0 pole_hz=30meg pole_100_hz=3meg q=0.5
.param settle_e0=0 settle_tau=1u supply_gain=0 idd=1m noise_r=1m

.subckt posnull VDD VSS INP REF OUT IBIAS G10 G50 SEN
rbias IBIAS VSS 10k
rload VDD VSS {3.3/idd}

* input noise, a resistor in series with INP
rnoise INP inp_noisy {noise_r}
rnoise_end inp_noisy VSS 1t

* selected gain and offset
bgain gain 0 v = v(G10) > 0.5*v(VDD) ? 10*(1+gain_error) : (v(G50) > 0.5*v(VDD) ? 50*(1+gain_error_50) : 100)
boffset offset 0 v = (v(SEN) > 0.5*v(VDD) ? vos : vos_open) + settle_e0*exp(-time/settle_tau)
bideal ideal 0 v = v(gain)*(v(inp_noisy) - v(REF) + v(offset)) + supply_gain*v(VDD)

* pole frequency follows the gain: gain 100 uses pole_100_hz
bpole fsel 0 v = v(G10) > 0.5*v(VDD) || v(G50) > 0.5*v(VDD) ? 1 : 0
xsection ideal section lowpass f0={pole_hz} q={q}
xsection100 ideal section100 lowpass f0={pole_100_hz} q={q}
bout OUT REF v = v(fsel) > 0.5 ? v(section) : v(section100)

* inner nets that the offset bench reads
vvm vm VSS 1.2
xcore vm core_standin
.ends posnull

.subckt lowpass in out f0=1meg q=0.5
rseries in mid {sqrt(1/((2*3.14159265*f0)**2*1p)/1p)/q} noisy=0
lseries mid out {1/((2*3.14159265*f0)**2*1p)}
cshunt out 0 1p
.ends lowpass

.subckt core_standin VM
vvc vc VM -60m
va a 0 2.13
vb b 0 0.62
xibuf ibuf_standin
.ends core_standin

.subckt ibuf_standin
vsa sa 0 2.0
vsb sb 0 0.8
.ends ibuf_standin
