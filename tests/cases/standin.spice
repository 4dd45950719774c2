* Behavioural stand-in for posnull, used only to test the benches' measurements.
* OUT = REF + G (1 + error) (INP - REF + offset) + supply_gain VDD, through a
* second-order low-pass with pole_hz and q. The supply draws idd through a resistor.
* Optional: a slow in-band tail (1 - tail_a s tau / (1 + s tau)), a first pole that moves
* with REF (cm_pole_hz scaled by 1 + cm_slope (REF - 1.65)), soft limits of the output
* (clip_high and clip_low volts around REF, tanh), and an offset that winds up to
* wind_up or -wind_down while INP is more than 50 mV from REF and decays with wind_tau.
.param gain_error=0 gain_error_50=0 vos=0 vos_open=0 pole_hz=30meg pole_100_hz=3meg q=0.5
.param settle_e0=0 settle_tau=1u supply_gain=0 idd=1m noise_r=1m
.param tail_a=0 tail_tau=1u cm_pole_hz=10g cm_slope=0 clip_high=1k clip_low=1k
.param wind_up=0 wind_down=0 wind_tau=1u

.subckt posnull VDD VSS INP REF OUT IBIAS G10 G50 SEN Z
rbias IBIAS VSS 10k
rload VDD VSS {3.3/idd}

* input noise, a resistor in series with INP
rnoise INP inp_noisy {noise_r}
rnoise_end inp_noisy VSS 1t

* selected gain and offset
bgain gain 0 v = v(G10) > 0.5*v(VDD) ? 10*(1+gain_error) : (v(G50) > 0.5*v(VDD) ? 50*(1+gain_error_50) : 100)
boffset offset 0 v = (v(SEN) > 0.5*v(VDD) ? vos : vos_open) + settle_e0*exp(-time/settle_tau)
bwind_drive wind_drive 0 v = v(INP) - v(REF) > 0.05 ? wind_up : (v(INP) - v(REF) < -0.05 ? -wind_down : 0)
rwind wind_drive wind {wind_tau/1p} noisy=0
cwind wind 0 1p
bideal raw 0 v = v(gain)*(v(inp_noisy) - v(REF) + v(offset) + v(wind))
blimit limited 0 v = v(raw) > 0 ? clip_high*tanh(v(raw)/clip_high) : clip_low*tanh(v(raw)/clip_low)

* slow tail and a pole that follows the common mode
rtail limited tailed {tail_tau/1p} noisy=0
ctail tailed 0 1p
bband banded 0 v = v(limited) - tail_a*(v(limited) - v(tailed))
bcm 0 cm i = {2*3.14159265*cm_pole_hz*1p}*(1 + cm_slope*(v(REF) - 1.65))*(v(banded) - v(cm))
ccm cm 0 1p
bsupply ideal 0 v = v(cm) + supply_gain*v(VDD)

* pole frequency follows the gain: gain 100 uses pole_100_hz
bpole fsel 0 v = v(G10) > 0.5*v(VDD) || v(G50) > 0.5*v(VDD) ? 1 : 0
xsection ideal section lowpass f0={pole_hz} q={q}
xsection100 ideal section100 lowpass f0={pole_100_hz} q={q}
bout OUT REF v = v(fsel) > 0.5 ? v(section) : v(section100)

* inner nets that the offset bench reads
vvm vm VSS 1.2
vvc vc vm -60m
.ends posnull

.subckt lowpass in out f0=1meg q=0.5
rseries in mid {sqrt(1/((2*3.14159265*f0)**2*1p)/1p)/q} noisy=0
lseries mid out {1/((2*3.14159265*f0)**2*1p)}
cshunt out 0 1p
.ends lowpass
